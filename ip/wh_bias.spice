.subckt wh_bias VDD VSS IBIAS PD IBCP IBLD IBV IBL

* POWER-DOWN INVERTER
Xpdi_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xpdi_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT DIODE
* Long devices keep the four copies within a few percent over a 0.3 V to VDD drain range
Xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE ISOLATION
* The diode stays on the input so that the bench current keeps a defined voltage during PD.
* nbias sits near 0.8 V, where a standard nfet is below threshold at ss_cold and the pfet is off,
* so the series nfet is LVT (0.84/0.5) to settle every mirror well inside 0.1 us of PD's release.
Xiso_n IBIAS pdb nbias VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xiso_p IBIAS PD nbias VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff nbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MIRROR OUTPUTS
Xcp IBCP nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xld IBLD nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvc IBV nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlm IBL nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends wh_bias
