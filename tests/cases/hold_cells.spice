* ----------------------------------------------------------------------------
* hold_cells.spice  restorer and driver in the extracted style
* ----------------------------------------------------------------------------

.subckt driver VDD VSS on detb gate
X0 VDD d3 gate VDD sg13_lv_pmos w=0.00015 l=0.3u ng=30 pre_layout=0
X1 gate gpd VSS VSS sg13_lv_nmos w=4e-05 l=0.13u ng=8
.ends driver

.subckt restorer VDD VSS on on_b gate tmr tmrx dets sets detb
X21 VSS lock sets VSS sg13_lv_nmos w=2e-06 l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 pre_layout=0
X38 VSS gpd gate VSS sg13_lv_nmos w=2e-06 l=0.13u ng=1 ad=6.8e-13 as=6.8e-13
+ pd=4.68e-06 ps=4.68e-06 pre_layout=0
X41 gn1 on gpd VDD sg13_lv_pmos w=1e-06 l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 pre_layout=0
X55 VSS dly gpd VSS sg13_lv_nmos w=4e-06 l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 pre_layout=0
X61 VSS gate sets VSS sg13_lv_nmos w=2e-06 l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 pre_layout=0
X75 VSS on gpd VSS sg13_lv_nmos w=1e-06 l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 pre_layout=0
Cw133 gate gpd 1.90987e-14
.ends restorer
