* leakage of sg13g2_o21ai_1 with A1, A2 and B1 high, then B1 low, at typ_1p20V_25C

* ----------------------------------------------------------------------------
* leakage_op.sp
* Operating points of two o21ai input vectors
* ----------------------------------------------------------------------------

.lib @models@ mos_tt
.include @cells@
.temp 25

vdd VDD 0 1.2
vss VSS 0 0
va1 A1  0 1.2
va2 A2  0 1.2
vb1 B1  0 1.2
xdut Y A1 A2 B1 VDD VSS sg13g2_o21ai_1

.control
* all inputs high
op
print i(vdd) i(va1) i(va2) i(vb1)

* B1 low
alter vb1 dc = 0
op
print i(vdd) i(va1) i(va2) i(vb1)
.endc
.end
