* =============================================================================
* ladder.spice     Reference ladder, 64 res_high_po segments
* =============================================================================
* Segment w=100 l=1 is about 7.5 ohm at tt, so the ladder draws 0.83 mA and the
* worst tap sits at 120 ohm. That keeps T34 and T30 settling inside two cycles
* while they drive the whole array's input capacitance during calibration.

.subckt ladder reft refb vss t4 t8 t12 t16 t20 t24 t28 t30 t32 t34 t36 t40 t44
+ t48 t52 t56 t60
XR1  refb n1  vss sky130_fd_pr__res_high_po w=100 l=1
XR2  n1   n2  vss sky130_fd_pr__res_high_po w=100 l=1
XR3  n2   n3  vss sky130_fd_pr__res_high_po w=100 l=1
XR4  n3   t4  vss sky130_fd_pr__res_high_po w=100 l=1
XR5  t4   n5  vss sky130_fd_pr__res_high_po w=100 l=1
XR6  n5   n6  vss sky130_fd_pr__res_high_po w=100 l=1
XR7  n6   n7  vss sky130_fd_pr__res_high_po w=100 l=1
XR8  n7   t8  vss sky130_fd_pr__res_high_po w=100 l=1
XR9  t8   n9  vss sky130_fd_pr__res_high_po w=100 l=1
XR10 n9   n10 vss sky130_fd_pr__res_high_po w=100 l=1
XR11 n10  n11 vss sky130_fd_pr__res_high_po w=100 l=1
XR12 n11  t12 vss sky130_fd_pr__res_high_po w=100 l=1
XR13 t12  n13 vss sky130_fd_pr__res_high_po w=100 l=1
XR14 n13  n14 vss sky130_fd_pr__res_high_po w=100 l=1
XR15 n14  n15 vss sky130_fd_pr__res_high_po w=100 l=1
XR16 n15  t16 vss sky130_fd_pr__res_high_po w=100 l=1
XR17 t16  n17 vss sky130_fd_pr__res_high_po w=100 l=1
XR18 n17  n18 vss sky130_fd_pr__res_high_po w=100 l=1
XR19 n18  n19 vss sky130_fd_pr__res_high_po w=100 l=1
XR20 n19  t20 vss sky130_fd_pr__res_high_po w=100 l=1
XR21 t20  n21 vss sky130_fd_pr__res_high_po w=100 l=1
XR22 n21  n22 vss sky130_fd_pr__res_high_po w=100 l=1
XR23 n22  n23 vss sky130_fd_pr__res_high_po w=100 l=1
XR24 n23  t24 vss sky130_fd_pr__res_high_po w=100 l=1
XR25 t24  n25 vss sky130_fd_pr__res_high_po w=100 l=1
XR26 n25  n26 vss sky130_fd_pr__res_high_po w=100 l=1
XR27 n26  n27 vss sky130_fd_pr__res_high_po w=100 l=1
XR28 n27  t28 vss sky130_fd_pr__res_high_po w=100 l=1
XR29 t28  n29 vss sky130_fd_pr__res_high_po w=100 l=1
XR30 n29  t30 vss sky130_fd_pr__res_high_po w=100 l=1
XR31 t30  n31 vss sky130_fd_pr__res_high_po w=100 l=1
XR32 n31  t32 vss sky130_fd_pr__res_high_po w=100 l=1
XR33 t32  n33 vss sky130_fd_pr__res_high_po w=100 l=1
XR34 n33  t34 vss sky130_fd_pr__res_high_po w=100 l=1
XR35 t34  n35 vss sky130_fd_pr__res_high_po w=100 l=1
XR36 n35  t36 vss sky130_fd_pr__res_high_po w=100 l=1
XR37 t36  n37 vss sky130_fd_pr__res_high_po w=100 l=1
XR38 n37  n38 vss sky130_fd_pr__res_high_po w=100 l=1
XR39 n38  n39 vss sky130_fd_pr__res_high_po w=100 l=1
XR40 n39  t40 vss sky130_fd_pr__res_high_po w=100 l=1
XR41 t40  n41 vss sky130_fd_pr__res_high_po w=100 l=1
XR42 n41  n42 vss sky130_fd_pr__res_high_po w=100 l=1
XR43 n42  n43 vss sky130_fd_pr__res_high_po w=100 l=1
XR44 n43  t44 vss sky130_fd_pr__res_high_po w=100 l=1
XR45 t44  n45 vss sky130_fd_pr__res_high_po w=100 l=1
XR46 n45  n46 vss sky130_fd_pr__res_high_po w=100 l=1
XR47 n46  n47 vss sky130_fd_pr__res_high_po w=100 l=1
XR48 n47  t48 vss sky130_fd_pr__res_high_po w=100 l=1
XR49 t48  n49 vss sky130_fd_pr__res_high_po w=100 l=1
XR50 n49  n50 vss sky130_fd_pr__res_high_po w=100 l=1
XR51 n50  n51 vss sky130_fd_pr__res_high_po w=100 l=1
XR52 n51  t52 vss sky130_fd_pr__res_high_po w=100 l=1
XR53 t52  n53 vss sky130_fd_pr__res_high_po w=100 l=1
XR54 n53  n54 vss sky130_fd_pr__res_high_po w=100 l=1
XR55 n54  n55 vss sky130_fd_pr__res_high_po w=100 l=1
XR56 n55  t56 vss sky130_fd_pr__res_high_po w=100 l=1
XR57 t56  n57 vss sky130_fd_pr__res_high_po w=100 l=1
XR58 n57  n58 vss sky130_fd_pr__res_high_po w=100 l=1
XR59 n58  n59 vss sky130_fd_pr__res_high_po w=100 l=1
XR60 n59  t60 vss sky130_fd_pr__res_high_po w=100 l=1
XR61 t60  n61 vss sky130_fd_pr__res_high_po w=100 l=1
XR62 n61  n62 vss sky130_fd_pr__res_high_po w=100 l=1
XR63 n62  n63 vss sky130_fd_pr__res_high_po w=100 l=1
XR64 n63  reft vss sky130_fd_pr__res_high_po w=100 l=1
.ends ladder
