* wrdata samples for the scora reader tests
vin in 0 dc 0 ac 1 pwl(0 0 1u 0 1.1u 1)
r1 in out 100k
c1 out 0 5p

.control
set wr_singlescale
set wr_vecnames

* Write a transient with four scaled outputs
tran 0.2u 16u
let iout0 = v(out) * 10u
let iout1 = v(out) * 10.1u
let iout2 = v(out) * 9.9u
let iout3 = v(out) * 10.05u
wrdata ngspice_tran.txt iout0 iout1 iout2 iout3

* Write a complex AC vector as two columns
ac dec 5 1k 100meg
wrdata ngspice_ac.txt v(out)
.endc
.end
