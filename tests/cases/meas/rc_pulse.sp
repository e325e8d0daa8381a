RC pulse response for lanemeas
* A test network for the measurement code, not a circuit of the IP, so plain elements do.
* 1 V trapezoid, 40 ps 10-90 edges, 500 ps at half height
v1 in 0 dc 0 ac 1 pulse(0 1 100p 50p 50p 450p 100n)
* 50 ohm into 2 pF: a 100 ps time constant
r1 in out 50
* 2 pF: see r1
c1 out 0 2p

.control
set num_threads=1
ac lin 1001 0 50g
set wr_singlescale
wrdata rc_ac.txt v(out)
tran 1p 4n
linearize v(in) v(out)
wrdata rc_tran.txt v(out)
wrdata rc_single.txt v(in) v(out)
unset wr_singlescale
wrdata rc_paired.txt v(in) v(out)
.endc
.end
