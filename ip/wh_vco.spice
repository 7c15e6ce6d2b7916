.subckt wh_vco VDD VSS VCTRL PD IBV CK

* POWER-DOWN
Xpdinvp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* V-I CONVERTER
* The V-I drain and the IBV line share one diode, which sums the control
* current with the 5 uA floor before it is mirrored to the tails.
Xvi IBV VCTRL vis VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 10 fF on VCTRL, bootstrapped by the source
Xrdeg vis visw VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 51 kohm at tt sets the gain near 30 MHz/V
Xvisw visw pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few hundred ohm, small against rdeg

* CURRENT REFERENCE
Xref IBV IBV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves the V-I drain headroom at 1.62 V
Xrefoff IBV pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RING STAGE 1
* The inputs are crossed here, so the three non-inverting stages close an
* inverting loop.
Xtail1 tail1 IBV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ 3x the reference, 26 uA at lock
Xin1a outn1 outn3 tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin1b outp1 outp3 tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xld1a outn1 outn1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ swing is one NMOS Vgs, which spreads less over corners than a PMOS Vsg
Xld1b outp1 outp1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcc1a outn1 outp1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 0.65 of the diode, for gain above 2 at the crossing
Xcc1b outp1 outn1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcap1a VDD outn1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=5.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate cap, 170 fF, short enough to take the drawn ring's 17 to 25 fF of wiring a node
Xcap1b VDD outp1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=5.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhold outn1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unbalances the ring for start-up

* RING STAGE 2
Xtail2 tail2 IBV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6
Xin2a outn2 outp1 tail2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin2b outp2 outn1 tail2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xld2a outn2 outn2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xld2b outp2 outp2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcc2a outn2 outp2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcc2b outp2 outn2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcap2a VDD outn2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=5.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcap2b VDD outp2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=5.0 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RING STAGE 3
Xtail3 tail3 IBV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6
Xin3a outn3 outp2 tail3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin3b outp3 outn2 tail3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xld3a outn3 outn3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xld3b outp3 outp3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcc3a outn3 outp3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcc3b outp3 outn3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcap3a VDD outn3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=5.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcap3b VDD outp3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=5.0 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DIFFERENTIAL TO FULL SWING
Xctail ctail IBV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcina cmir outp3 ctail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcinb cout outn3 ctail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmira cmir cmir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcmirb cout cmir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoutoff cout PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT BUFFER
* cout reaches only about 1.3 V, so the first inverter has a low threshold
* to keep the duty cycle centred.
Xinvp cbar cout VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvn cbar cout VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnorpa nor cbar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnorpb CK PD nor VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnorna CK cbar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnornb CK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends wh_vco
