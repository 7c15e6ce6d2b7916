.subckt wh_bias VDD VSS IBIAS PD IBCP IBLD IBV IBL

* POWER-DOWN INVERTER
Xpdi_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xpdi_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT DIODE
* The diode stays on the input so that the bench current keeps a defined voltage during PD,
* and the mirror gates stay on it too, so no gate is charged again when PD falls.
* Grounding the gates during PD and recharging them from IBIAS's 5 uA alone took 0.1 to 0.13 us.
* Long devices keep the four copies within a few percent over a 0.3 V to VDD drain range.
Xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIRROR OUTPUTS
Xcp dcp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xld dld IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvc dvc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlm dlm IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DRAIN SWITCHES
* PD opens each copy at its drain. Closed, a switch drops 14 to 31 mV on IBCP and IBLD and up
* to 0.15 V on the higher IBV and IBL lines, so the copies' drains stay at 0.26 V or more.
* IBCP, at 0.27 V at ss_cold, lies below the 0.3 V above and carries 2.4% less than IBV there.
Xscp IBCP pdb dcp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsld IBLD pdb dld VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsvc IBV pdb dvc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xslm IBL pdb dlm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PUMP LINE KEEPER
* During PD ten 0.42/4 units in series, a 1/100 copy, draw 35 to 47 nA from IBCP, so the
* pump's PMOS diodes hold the line 0.3 to 0.4 V above its working level and not at VDD.
* The line's current then settles within 0.06 us of PD's release, where slewing its 2 pF
* of gates back from VDD had taken 0.15 us at ss_cold.
Xks IBCP PD k0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk1 k0 IBIAS k1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk2 k1 IBIAS k2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk3 k2 IBIAS k3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk4 k3 IBIAS k4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk5 k4 IBIAS k5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk6 k5 IBIAS k6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk7 k6 IBIAS k7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk8 k7 IBIAS k8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk9 k8 IBIAS k9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk10 k9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends wh_bias
