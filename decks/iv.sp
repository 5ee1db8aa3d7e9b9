* dacorner I-V deck: @kind@ @geometry@ at @corner@

* ----------------------------------------------------------------------------
* iv.sp
* Transfer and output curves of one transistor
* ----------------------------------------------------------------------------

.lib @models@ mos_@process@
.temp @temp@
.option seed=1

* terminals and device
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
xm d g s b @kind@ w=@w@ l=@l@ ng=@ng@ ad=@ad@ as=@as@ pd=@pd@ ps=@ps@ m=1

.control
* transfer curves at each body and drain bias
foreach vbs @bodies@
  alter vb dc = $vbs
  foreach vds @drains@
    alter vd dc = $vds
    dc vg 0 @rail@ @step@
    let gate  = v(g)
    let drain = -i(vd)
    let k = 0
    while k < length(gate)
      let gate_k  = gate[k]
      let drain_k = drain[k]
      echo "transfer $vbs $vds $&gate_k $&drain_k"
      let k = k + 1
    end
    destroy all
  end
end
alter vb dc = 0

* output curves at each body and gate bias; the body-biased ones are the
* upper devices of a stack
foreach vbs @bodies@
  alter vb dc = $vbs
  foreach vgs @gates@
    alter vg dc = $vgs
    dc vd 0 @rail@ @step@
    let drain_v = v(d)
    let drain   = -i(vd)
    let k = 0
    while k < length(drain_v)
      let drain_vk = drain_v[k]
      let drain_k  = drain[k]
      echo "output $vbs $vgs $&drain_vk $&drain_k"
      let k = k + 1
    end
    destroy all
  end
end
.endc
.end
