.subckt wh_loop_filter VCTRL VSS

* ZERO RESISTOR
* Two 25 kohm segments of 0.69 um high_po, so the mismatch and head share stay small
Xr1 VCTRL r12 VSS sky130_fd_pr__res_high_po_0p69 l=52
Xr2 r12 c1 VSS sky130_fd_pr__res_high_po_0p69 l=52

* INTEGRATING CAPACITOR
* 83 units of 30 x 30 um at 1.82 pF each make 151 pF
Xc1_1 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_2 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_3 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_4 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_5 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_6 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_7 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_8 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_9 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_10 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_11 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_12 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_13 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_14 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_15 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_16 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_17 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_18 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_19 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_20 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_21 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_22 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_23 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_24 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_25 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_26 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_27 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_28 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_29 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_30 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_31 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_32 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_33 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_34 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_35 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_36 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_37 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_38 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_39 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_40 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_41 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_42 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_43 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_44 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_45 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_46 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_47 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_48 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_49 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_50 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_51 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_52 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_53 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_54 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_55 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_56 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_57 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_58 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_59 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_60 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_61 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_62 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_63 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_64 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_65 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_66 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_67 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_68 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_69 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_70 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_71 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_72 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_73 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_74 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_75 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_76 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_77 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_78 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_79 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_80 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_81 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_82 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_83 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* RIPPLE CAPACITOR
Xc2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2  ; 0.60 pF

.ends wh_loop_filter
