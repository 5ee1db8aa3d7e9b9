* dacorner arc deck: @cell@ @pin@ to @output@ when @when@ at @corner@

* ----------------------------------------------------------------------------
* arc.sp
* One arc and side state over the whole grid
* ----------------------------------------------------------------------------

.lib @models@ mos_@process@
.include @cells@
.temp @temp@
.option seed=1

* The default trtol of 7 lets a 45 ps output edge pass between two time
* points when the input ramp is slow, which makes the slew 50 % high.
.option trtol=0.05 reltol=1e-4

* supplies and held side inputs
vdd VDD 0 @vdd@
vss VSS 0 0
@sides@

* switching input, load and cell
vin @pin@ 0 pwl(0 0 1 0)
cload @output@ 0 1f
xdut @ports@ @cell@

.control
foreach slew @slews@
  foreach load @loads@

    * rising then falling ramp, each followed by time to settle
    alter cload = $load
    let ramp   = $slew / @ramp_share@
    let settle = @settle_floor@ + @settle_per_farad@ * $load
    let t1     = @start@
    let t2     = t1 + ramp
    let t3     = t2 + settle
    let t4     = t3 + ramp
    let t5     = t4 + settle
    let edge   = @edge_floor@ + @edge_per_farad@ * $load
    let tmax   = ramp / @steps@
    if edge > ramp
      let tmax = edge / @steps@
    end
    alter @vin[pwl] = [ 0 0 $&t1 0 $&t2 @vdd@ $&t3 @vdd@ $&t4 0 ]
    let tend   = t5 + tmax
    tran $&tmax $&tend 0 $&tmax

    * delay, slew, input charge and settled level of each edge
    meas tran delay_up    trig v(@pin@) val=@in_up@ rise=1 targ v(@output@) val=@out_up@ @edge_up@=1
    meas tran slew_up     trig v(@output@) val=@from_up@ @edge_up@=1 targ v(@output@) val=@to_up@ @edge_up@=1
    meas tran charge_up   integ i(vin) from=$&t1 to=$&t3
    meas tran level_up    find v(@output@) at=$&t3
    meas tran delay_down  trig v(@pin@) val=@in_down@ fall=1 targ v(@output@) val=@out_down@ @edge_down@=1
    meas tran slew_down   trig v(@output@) val=@from_down@ @edge_down@=1 targ v(@output@) val=@to_down@ @edge_down@=1
    meas tran charge_down integ i(vin) from=$&t3 to=$&t5
    meas tran level_down  find v(@output@) at=$&t5
    echo "point $slew $load $&delay_up $&slew_up $&charge_up $&level_up $&delay_down $&slew_down $&charge_down $&level_down"
    destroy all
  end
end
.endc
.end
