* sg13g2_mux4_1 S0 falling with A0, A1, A2 and S1 high and A3 low at typ_1p20V_25C

* ----------------------------------------------------------------------------
* mux4_s0_history.sp
* One edge from its operating point, 0.1 ps step
* ----------------------------------------------------------------------------

.lib @models@ mos_tt
.include @cells@
.temp 25
.option seed=1
.option trtol=0.05 reltol=1e-5

* supplies and held side inputs
vdd VDD 0 1.2
vss VSS 0 0
va0 A0  0 1.2
va1 A1  0 1.2
va2 A2  0 1.2
va3 A3  0 0
vs1 S1  0 1.2

* 18.6 ps from 20 % to 80 % is a 31 ps ramp from rail to rail
vin  S0 0 pwl(0 1.2 10p 1.2 41p 0)
cload X 0 1f
xdut X A0 A1 A2 A3 S0 S1 VDD VSS sg13g2_mux4_1

.control
tran 0.1p 0.6n 0 0.1p
meas tran delay trig v(S0) val=0.6 fall=1 targ v(X) val=0.6 rise=1
meas tran edge  trig v(X) val=0.24 rise=1 targ v(X) val=0.96 rise=1
.endc
.end
