* Supply ripple through two dividers for the spectrum test
* The outputs carry 1/316.228 (50 dB) and 1/100 (40 dB) of the 50 mV ripple.
* The pulse's edges make the time steps uneven.
vavdd avdd 0 sin(3.3 50m 1meg 1.3u)
r1 avdd low 315.228k
r2 low 0 1k
r3 avdd high 99k
r4 high 0 1k
vedge edge 0 pulse(0 1 0.37u 0.3n 0.3n 0.2u 0.73u)
r5 edge slow 1k
c5 slow 0 1p
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10n 8u 0 25n
let avdd_quiet = v(avdd)
let vd_quiet = v(low)
let avdd_noisy = v(avdd)
let vd_noisy = v(high)
wrdata ripple.txt avdd_quiet vd_quiet avdd_noisy vd_noisy
.endc
.end
