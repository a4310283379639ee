* coupling_cells.spice  driver with boost and a clamp unit, extracted style
* Cut down from the extracted cells of revision dca73ff for
* tests/test_coupling.py.

.subckt driver VDD VSS on detb gate
X0 VDD d3 gate VDD sg13_lv_pmos w=0.00015 l=0.3u ng=30 ad=5.4e-11 as=5.72e-11
+ pd=0.0001716 ps=0.00018288 pre_layout=0
X1 gate d3 foot VSS sg13_lv_nmos w=4e-05 l=0.13u ng=8
X5 VDD detb gate VDD sg13_lv_pmos w=0.0001 l=0.13u ng=20 ad=3.6e-11 as=3.92e-11 pd=0.0001144 ps=0.00012568 pre_layout=0
.ends driver

.subckt clamp_unit VDD VSS gate
X0 VDD gate VSS VSS sg13_hv_nmos w=0.0004 l=0.45u ng=40
X11 VDD VSS cap_cmim l=20.4u w=27.2u
X24 VDD VSS cap_cmim l=20.4u w=27.2u
X25 VDD VSS cap_cmim l=2.04e-05 w=2.72e-05
.ends clamp_unit
