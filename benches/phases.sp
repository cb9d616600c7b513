Delay cell survey
Vs vdd 0 {vdd}
Vin a 0 pulse(0 {vdd} 5n 0.2n 0.2n 20n 40n)
X1 a 0 0 vdd vdd y1 sky130_fd_sc_hd__dlygate4sd3_1
X2 a 0 0 vdd vdd y2 sky130_fd_sc_hd__dlymetal6s6s_1
X3 a 0 0 vdd vdd y3 sky130_fd_sc_hd__dlygate4sd1_1
X4 a 0 0 vdd vdd y4 sky130_fd_sc_hd__dlymetal6s2s_1
C1 y1 0 10f
C2 y2 0 10f
C3 y3 0 10f
C4 y4 0 10f
.control
set num_threads=1
tran 10p 40n
meas tran r1 trig v(a) val=0.9 rise=1 targ v(y1) val=0.9 rise=1
meas tran f1 trig v(a) val=0.9 fall=1 targ v(y1) val=0.9 fall=1
meas tran r2 trig v(a) val=0.9 rise=1 targ v(y2) val=0.9 rise=1
meas tran f2 trig v(a) val=0.9 fall=1 targ v(y2) val=0.9 fall=1
meas tran r3 trig v(a) val=0.9 rise=1 targ v(y3) val=0.9 rise=1
meas tran f3 trig v(a) val=0.9 fall=1 targ v(y3) val=0.9 fall=1
meas tran r4 trig v(a) val=0.9 rise=1 targ v(y4) val=0.9 rise=1
meas tran f4 trig v(a) val=0.9 fall=1 targ v(y4) val=0.9 fall=1
.endc
.end
