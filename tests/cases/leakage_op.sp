* leakage of sg13g2_nand2_1 with A high and B low at typ_1p20V_25C

* ----------------------------------------------------------------------------
* leakage_op.sp
* Operating point of one nand2 input vector
* ----------------------------------------------------------------------------

.lib @models@ mos_tt
.include @cells@
.temp 25

vdd VDD 0 1.2
vss VSS 0 0
va  A   0 1.2
vb  B   0 0
xdut Y A B VDD VSS sg13g2_nand2_1

.control
op
let supply = -i(vdd)
print supply
.endc
.end
