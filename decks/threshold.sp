* dacorner threshold deck: @cell@ at @corner@, side states @first@ to @last@

* ----------------------------------------------------------------------------
* threshold.sp
* Cell node voltages at each copy's DC switching threshold
* ----------------------------------------------------------------------------

.lib @models@ mos_@process@
.include @cells@
.temp @temp@
.option seed=1

* supplies and one input for every copy of the cell
vdd VDD 0 @vdd@
vss VSS 0 0
vin input 0 0

* one copy of the cell per side state
@copies@

* The sweep finds each copy's threshold, and an operating point there gives
* its node voltages. Each threshold is kept in a variable, since the
* operating point starts a plot of its own that no longer holds the sweep.
.control
dc vin 0 @vdd@ @step@
@measures@
@points@
.endc
.end
