* dacorner node deck: @cell@ @output@ with @model@ models at @corner@

* ----------------------------------------------------------------------------
* node.sp
* Output-node capacitance of one cell at 1 MHz
* ----------------------------------------------------------------------------

@setup@
.temp @temp@
.option seed=1

* supplies and inputs
vdd VDD 0 @vdd@
vss VSS 0 0
@inputs@

* driven output and cell
vnode @output@ 0 0 ac 1
xdut @ports@ @cell@

.control
* output and input levels, one column per bias
compose outputs values @outputs@
@levels@

foreach bias @biases@
  let output_level = outputs[$bias]
  alter vnode dc = $&output_level
@alters@
  ac lin 1 1e6 1e6
  let capacitance = imag(-i(vnode)) / (2 * pi * 1e6)
  echo "node $bias $&capacitance"
  destroy all
end
.endc
.end
