* rudlow canary ladder: res_high_po string from vref to ground in 80 equal units

.subckt rudlow_ladder top bottom vctrl0 vctrl1 vctrl2 vctrl3 vctrl4 vctrl5 vctrl6 vctrl7
+ stress_n stress_p0 stress_p1 stress_p2 stress_p3 stress_p4 stress_p5 stress_p6 stress_p7
+ stress_h4 stress_h5 stress_h6 stress_h7

* a unit is 37.5 kOhm (15 mV at 1.2 V), so the string draws 0.4 uA
* header gates at units 1, 3, 5, 7, 9, 11, 13, 15, near ground, so the headers stay on
* n-stress gate at unit 6
* p-stress gates, measured from the top because the p-stress sources sit on vref:
* plain pfets of sets 0 to 7 at 21, 21.5, 22, 22.5, 23, 26, 30, 34 units under the top
* sets 0 to 4 sit half a unit apart and xr62 spans three units, so that set 0 is strong enough
* to flip within its budget at the 0.30 V code at ss, 0 C, where the detector reads it
* hvt pfets at 33, 36, 40, 44 units under the top, sets 0 to 4 sharing the first
xr1 bottom vctrl0 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr2 vctrl0 n2 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr3 n2 vctrl1 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr4 vctrl1 n4 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr5 n4 vctrl2 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr6 vctrl2 stress_n bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr7 stress_n vctrl3 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr8 vctrl3 n8 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr9 n8 vctrl4 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr10 vctrl4 n10 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr11 n10 vctrl5 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr12 vctrl5 n12 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr13 n12 vctrl6 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr14 vctrl6 n14 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr15 n14 vctrl7 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr16 vctrl7 n16 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr17 n16 n17 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr18 n17 n18 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr19 n18 n19 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr20 n19 n20 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr21 n20 n21 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr22 n21 n22 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr23 n22 n23 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr24 n23 n24 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr25 n24 n25 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr26 n25 n26 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr27 n26 n27 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr28 n27 n28 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr29 n28 n29 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr30 n29 n30 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr31 n30 n31 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr32 n31 n32 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr33 n32 n33 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr34 n33 n34 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr35 n34 n35 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr36 n35 stress_h7 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr37 stress_h7 n37 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr38 n37 n38 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr39 n38 n39 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr40 n39 stress_h6 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr41 stress_h6 n41 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr42 n41 n42 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr43 n42 n43 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr44 n43 stress_h5 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr45 stress_h5 n45 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr46 n45 stress_p7 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr47 stress_p7 stress_h4 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr48 stress_h4 n48 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr49 n48 n49 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr50 n49 stress_p6 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr51 stress_p6 n51 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr52 n51 n52 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr53 n52 n53 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr54 n53 stress_p5 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr55 stress_p5 n55 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr56 n55 n56 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr57 n56 stress_p4 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr58 stress_p4 stress_p3 bottom sky130_fd_pr__res_high_po w=0.35 l=18.35
xr59 stress_p3 stress_p2 bottom sky130_fd_pr__res_high_po w=0.35 l=18.35
xr60 stress_p2 stress_p1 bottom sky130_fd_pr__res_high_po w=0.35 l=18.35
xr61 stress_p1 stress_p0 bottom sky130_fd_pr__res_high_po w=0.35 l=18.35
xr62 stress_p0 n62 bottom sky130_fd_pr__res_high_po w=0.35 l=110.1
xr63 n62 n63 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr64 n63 n64 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr65 n64 n65 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr66 n65 n66 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr67 n66 n67 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr68 n67 n68 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr69 n68 n69 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr70 n69 n70 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr71 n70 n71 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr72 n71 n72 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr73 n72 n73 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr74 n73 n74 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr75 n74 n75 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr76 n75 n76 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr77 n76 n77 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr78 n77 n78 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr79 n78 n79 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr80 n79 top bottom sky130_fd_pr__res_high_po w=0.35 l=36.7

.ends rudlow_ladder
