* dacorner DC deck: @cell@ at @corner@

* ----------------------------------------------------------------------------
* dc.sp
* Output levels and source currents per input vector
* ----------------------------------------------------------------------------

.lib @models@ mos_@process@
.include @cells@
.temp @temp@
.option seed=1

* supplies, inputs and cell
vdd VDD 0 @vdd@
vss VSS 0 0
@sources@
xdut @ports@ @cell@

.control
@vectors@
.endc
.end
