* dacorner switching deck: @cell@ input @edge@ at @corner@, side states @first@ to @last@

* ----------------------------------------------------------------------------
* switching.sp
* Cell node voltages where each output crosses its levels
* ----------------------------------------------------------------------------

.lib @models@ mos_@process@
.include @cells@
.temp @temp@
.option seed=1
.option trtol=0.005 reltol=@reltol@

* supplies and one ramp for every copy of the cell
vdd VDD 0 @vdd@
vss VSS 0 0
vin input 0 pwl(0 @from@ @start@ @from@ @stop@ @to@)

* one copy of the cell per side state, each with its own load
@copies@

.control
tran @step@ @end@ 0 @step@
@measures@
.endc
.end
