* Two-pole loop for the double-injection method
* One loop is single-ended. The other is a differential copy with a capacitor
* between its outputs, which loads the differential mode alone.

* single-ended loop, opened between a and b
g1 v1 0 b 0 1m
r1 v1 0 100k
c1 v1 0 79.577p
g2 0 a v1 0 2m
r2 a 0 10k
c2 a 0 1p
rin b 0 10k
cin b 0 1p
vbreak b a dc 0 ac 0
iinject 0 a dc 0 ac 0

* differential loop, opened between a_p, a_n and b_p, b_n
g1_p v1_p 0 b_p 0 1m
r1_p v1_p 0 100k
c1_p v1_p 0 79.577p
g2_p 0 a_p v1_p 0 2m
r2_p a_p 0 10k
c2_p a_p 0 1p
rin_p b_p 0 10k
cin_p b_p 0 1p
g1_n v1_n 0 b_n 0 1m
r1_n v1_n 0 100k
c1_n v1_n 0 79.577p
g2_n 0 a_n v1_n 0 2m
r2_n a_n 0 10k
c2_n a_n 0 1p
rin_n b_n 0 10k
cin_n b_n 0 1p
cd a_p a_n 0.5p
vbreak_p b_p a_p dc 0 ac 0
vbreak_n b_n a_n dc 0 ac 0 180
iinject_p 0 a_p dc 0 ac 0
iinject_n 0 a_n dc 0 ac 0 180

.control
set wr_singlescale
set wr_vecnames

* Inject a voltage, then a current, into the single-ended loop
alter @vbreak[acmag] = 1
ac dec 40 100 10g
let voltage_run_v = v(b)
let voltage_run_i = -i(vbreak)
set voltage_plot = $curplot
alter @vbreak[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 100 10g
let current_run_v = v(b)
let current_run_i = -i(vbreak)
let voltage_run_v = {$voltage_plot}.voltage_run_v
let voltage_run_i = {$voltage_plot}.voltage_run_i
wrdata two_pole_single.txt voltage_run_v voltage_run_i current_run_v current_run_i
alter @iinject[acmag] = 0

* Inject a differential voltage, then a differential current
alter @vbreak_p[acmag] = 0.5
alter @vbreak_n[acmag] = 0.5
ac dec 40 100 10g
let voltage_run_v = v(b_p) - v(b_n)
let voltage_run_i = 0.5 * (i(vbreak_n) - i(vbreak_p))
set voltage_plot = $curplot
alter @vbreak_p[acmag] = 0
alter @vbreak_n[acmag] = 0
alter @iinject_p[acmag] = 1
alter @iinject_n[acmag] = 1
ac dec 40 100 10g
let current_run_v = v(b_p) - v(b_n)
let current_run_i = 0.5 * (i(vbreak_n) - i(vbreak_p))
let voltage_run_v = {$voltage_plot}.voltage_run_v
let voltage_run_i = {$voltage_plot}.voltage_run_i
wrdata two_pole_differential.txt voltage_run_v voltage_run_i current_run_v current_run_i
.endc

.end
