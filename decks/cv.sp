* dacorner C-V deck: @kind@ @geometry@ at @corner@

* ----------------------------------------------------------------------------
* cv.sp
* Gate and junction capacitance of one transistor at 1 MHz
* ----------------------------------------------------------------------------

.lib @models@ mos_@process@
.temp @temp@
.option seed=1

* terminals and device
vd d 0 0 ac 0
vg g 0 0 ac 0
vs s 0 0 ac 0
vb b 0 0
xm d g s b @kind@ w=@w@ l=@l@ ng=@ng@ ad=@ad@ as=@as@ pd=@pd@ ps=@ps@ m=1

.control
* gate capacitance against gate bias at each drain bias
alter vg ac = 1
foreach vds @cv_ends@
  alter vd dc = $vds
  foreach vgs @cv_levels@
    alter vg dc = $vgs
    ac lin 1 1e6 1e6
    let capacitance = imag(-i(vg)) / (2 * pi * 1e6)
    echo "gate $vds $vgs $&capacitance"
    destroy all
  end
end
alter vg ac = 0
alter vg dc = 0
alter vd dc = 0

* drain node against drain bias with the gate at 0 V and at the rail, as
* a switching output sees it: junction, overlap and the channel's share
alter vd ac = 1
foreach vgs @cv_ends@
  alter vg dc = $vgs
  foreach vds @cv_levels@
    alter vd dc = $vds
    ac lin 1 1e6 1e6
    let capacitance = imag(-i(vd)) / (2 * pi * 1e6)
    echo "node $vgs $vds $&capacitance"
    destroy all
  end
end
alter vd ac = 0
alter vd dc = 0
alter vg dc = 0

* source junction against reverse bias, the gate and the drain at 0 V
alter vs ac = 1
foreach reverse @reverses@
  alter vs dc = $reverse
  ac lin 1 1e6 1e6
  let capacitance = imag(-i(vs)) / (2 * pi * 1e6)
  echo "source 0 $reverse $&capacitance"
  destroy all
end
.endc
.end
