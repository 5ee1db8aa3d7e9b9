* ----------------------------------------------------------------------------
* solver_cells.spice
* Hand-calculated subcircuits for the transient solver
* ----------------------------------------------------------------------------

* RC low-pass, tau 1 ns
.subckt rc_step in out
R1 in out 1e3
C1 out 0 1e-12
.ends

* One nMOS, every terminal a port
.subckt one_nmos d g s b
XN0 d g s b sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=2
.ends

* One nMOS under a 2 kOhm drain load
.subckt loaded_nmos vdd d g s b
R1 vdd d 2e3
XN0 d g s b sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=2
.ends

* Kit inverter lines, as in sg13g2_inv_1
.subckt inverter Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends

* High-voltage nMOS, a kind that no fit holds
.subckt other_kind Y A VSS
XN0 Y A VSS VSS sg13_hv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends

* nMOS of 0.5 um width, a geometry that no fit holds
.subckt other_width Y A VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=130.00n ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1
.ends

* Two kit inverters in a chain, two free nodes
.subckt chain Y2 A VDD VSS
XN0 Y1 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN1 Y2 Y1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP1 Y2 Y1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends
