* rudlow canary ladder: res_high_po string from vref to ground in 80 equal units

.subckt rudlow_ladder top bottom vctrl0 vctrl1 vctrl2 vctrl3 vctrl4 vctrl5 vctrl6 vctrl7 stress_n stress_p

* a unit is 37.5 kOhm (15 mV at 1.2 V), so the string draws 0.4 uA
* stress_n and stress_p sit 405 mV and 300 mV under the top, the gate drives of the core's stress replicas

* header taps at units 6, 10, 13, 16, 19, 22, 25 and 28
xr1 bottom n1 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr2 n1 n2 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr3 n2 n3 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr4 n3 n4 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr5 n4 n5 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr6 n5 vctrl0 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr7 vctrl0 n7 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr8 n7 n8 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr9 n8 n9 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr10 n9 vctrl1 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr11 vctrl1 n11 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr12 n11 n12 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr13 n12 vctrl2 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr14 vctrl2 n14 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr15 n14 n15 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr16 n15 vctrl3 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr17 vctrl3 n17 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr18 n17 n18 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr19 n18 vctrl4 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr20 vctrl4 n20 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr21 n20 n21 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr22 n21 vctrl5 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr23 vctrl5 n23 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr24 n23 n24 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr25 n24 vctrl6 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr26 vctrl6 n26 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr27 n26 n27 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr28 n27 vctrl7 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7

* up to stress_n
xr29 vctrl7 n29 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr30 n29 n30 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr31 n30 n31 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr32 n31 n32 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr33 n32 n33 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr34 n33 n34 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr35 n34 n35 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr36 n35 n36 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr37 n36 n37 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr38 n37 n38 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr39 n38 n39 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr40 n39 n40 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr41 n40 n41 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr42 n41 n42 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr43 n42 n43 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr44 n43 n44 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr45 n44 n45 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr46 n45 n46 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr47 n46 n47 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr48 n47 n48 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr49 n48 n49 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr50 n49 n50 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr51 n50 n51 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr52 n51 n52 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr53 n52 stress_n bottom sky130_fd_pr__res_high_po w=0.35 l=36.7

* up to stress_p
xr54 stress_n n54 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr55 n54 n55 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr56 n55 n56 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr57 n56 n57 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr58 n57 n58 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr59 n58 n59 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr60 n59 stress_p bottom sky130_fd_pr__res_high_po w=0.35 l=36.7

* up to the top
xr61 stress_p n61 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
xr62 n61 n62 bottom sky130_fd_pr__res_high_po w=0.35 l=36.7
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
