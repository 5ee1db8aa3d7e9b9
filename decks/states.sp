* dacorner states deck: @cell@ @pin@ to @output@ @sense@ at @corner@

* ----------------------------------------------------------------------------
* states.sp
* One arc and sense in many side states
* ----------------------------------------------------------------------------

@setup@
.temp @temp@
.option seed=1

* Time points follow the truncation error, with a large maximum step, as in
* arc.sp.
.option trtol=0.005 reltol=@reltol@

* supplies and side inputs, each set before a point
vdd VDD 0 @vdd@
vss VSS 0 0
@sides@

* switching input, load and cell
vin @pin@ 0 pwl(0 0 1 0)
cload @output@ 0 1f
xdut @ports@ @cell@

.control
* points, each list closed by a zero that keeps a one-point list a vector,
* since ngspice makes a one-value list a scalar that cannot be indexed
compose slews values @slews@ 0
compose loads values @loads@ 0
compose ends  values @ends@ 0
compose steps values @steps@ 0
@levels@

foreach point @points@
  let input_slew = slews[$point]
  let load_cap   = loads[$point]
  let ramp       = input_slew / @ramp_share@
  let t1         = @start@
  let t2         = t1 + ramp
  let tend       = ends[$point]
  let tmax       = steps[$point]
  let tlast      = tend + tmax
  alter cload = $&load_cap
@alters@

  * Each edge is a transient of its own, so it starts from the operating
  * point of its initial vector with the side levels of its point.

  * rising input
  alter @vin[pwl] = [ 0 0 $&t1 0 $&t2 @vdd@ ]
  tran $&tmax $&tlast 0 $&tmax
  meas tran level find v(@output@) at=$&tend
  if abs(level - @rail_up@) > @settled@
    echo "unsettled_up $point $&input_slew $&load_cap $&level"
  else
    meas tran delay  trig v(@pin@) val=@in_up@ rise=1 targ v(@output@) val=@out_up@ @edge_up@=1
    meas tran edge   trig v(@output@) val=@from_up@ @edge_up@=1 targ v(@output@) val=@to_up@ @edge_up@=1
    meas tran charge integ i(vin) from=$&t1 to=$&tend
    echo "up $point $&input_slew $&load_cap $&delay $&edge $&charge $&level"
  end
  destroy all

  * falling input
  alter @vin[pwl] = [ 0 @vdd@ $&t1 @vdd@ $&t2 0 ]
  tran $&tmax $&tlast 0 $&tmax
  meas tran level find v(@output@) at=$&tend
  if abs(level - @rail_down@) > @settled@
    echo "unsettled_down $point $&input_slew $&load_cap $&level"
  else
    meas tran delay  trig v(@pin@) val=@in_down@ fall=1 targ v(@output@) val=@out_down@ @edge_down@=1
    meas tran edge   trig v(@output@) val=@from_down@ @edge_down@=1 targ v(@output@) val=@to_down@ @edge_down@=1
    meas tran charge integ i(vin) from=$&t1 to=$&tend
    echo "down $point $&input_slew $&load_cap $&delay $&edge $&charge $&level"
  end
  destroy all
end
.endc
.end
