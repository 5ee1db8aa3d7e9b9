* dacorner bias deck: @kind@ @geometry@ at @corner@

* ----------------------------------------------------------------------------
* bias.sp
* Current, slopes and node capacitances of one transistor at biases
* ----------------------------------------------------------------------------

.lib @models@ mos_@process@
.temp @temp@
.option seed=1

* terminals and device
vd d 0 0 ac 0
vg g 0 0 ac 0
vs s 0 0 ac 0
vb b 0 0 ac 0
xm d g s b @kind@ w=@w@ l=@l@ ng=@ng@ ad=@ad@ as=@as@ pd=@pd@ ps=@ps@ m=1

* Each bias is written out, since ngspice cuts a long compose line short
* and then reads a shorter list without an error. The middle step of the
* drain sweep is the bias itself.
.control
@biases@
.endc
.end
