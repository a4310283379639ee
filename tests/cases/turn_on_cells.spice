* The cells of bench turn_on
* restorer, extracted by the project
* fingers merged by scripts/merge_fingers.py
.subckt restorer VDD VSS on on_b gate tmr tmrx dets sets detb
X13 VSS rst on VSS sg13_lv_nmos w=4e-06 l=0.13u ng=1
X20 VDD detb gate VDD sg13_lv_pmos w=1e-06 l=0.13u ng=1
.ends restorer

* driver, extracted by the project
* fingers merged by scripts/merge_fingers.py
.subckt driver VDD VSS on detb gate
X0 VDD d3 gate VDD sg13_lv_pmos w=0.00015 l=0.3u ng=30 ad=5.4e-11 as=5.72e-11
+ pd=0.0001716 ps=0.00018288 pre_layout=0
X1 gate d3 foot VSS sg13_lv_nmos w=4e-05 l=0.13u ng=8 ad=1.76e-11 as=1.44e-11 pd=5.704e-05 ps=4.576e-05 pre_layout=0
X5 VDD detb gate VDD sg13_lv_pmos w=0.0001 l=0.13u ng=20 ad=3.6e-11 as=3.92e-11 pd=0.0001144 ps=0.00012568 pre_layout=0
X17 VSS d2 d3 VSS sg13_lv_nmos w=1.2e-05 l=0.13u ng=2 ad=4.32e-12 as=8.16e-12 pd=1.344e-05 ps=2.672e-05 pre_layout=0
X33 d3 on VDD VDD sg13_lv_pmos w=8e-06 l=0.13u ng=2 ad=5.44e-12 as=2.88e-12 pd=1.872e-05 ps=9.44e-06 pre_layout=0
X68 foot net_17_n29_08 VSS rhigh l=4u w=1u
Cw5 VDD gate 1.5871e-13
.ends driver

* clamp_unit, extracted by the project
.subckt clamp_unit VDD VSS gate
X0 VDD gate VSS VSS sg13_hv_nmos w=0.0004 l=0.45u ng=40
.ends clamp_unit
