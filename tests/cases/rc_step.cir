* RC step for the wrdata reader test
vin in 0 pwl(0 0 2n 0 2.001n 1)
r1 in out 1k
c1 out 0 1p
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
tran 50p 20n 0 50p
wrdata rc_step.txt v(in) v(out)
.endc
.end
