.subckt wh_limiter VDD VSS IN OUT PD IBL

* POWER-DOWN
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* BIAS LINE
xbd IBL IBL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xboff IBL pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INPUT COUPLING
xcin IN a1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* STAGE 1, GAIN CIN/CF1 = 5
* The pfet gate is AC-coupled to the input and DC-biased from the mirror, so the
* current is fixed at 40 uA while both devices add transconductance.
xn1 o1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1 o1 g1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcp1 a1 g1 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xrp1 IBL g1 VSS sky130_fd_pr__res_high_po_0p35 l=270
xcf1 o1 a1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrf1 o1 a1 VSS sky130_fd_pr__res_high_po_0p35 l=270

* STAGE 2, GAIN CC2/CF2 = 5
xcc2 o1 a2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xn2 o2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2 o2 g2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcp2 a2 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrp2 IBL g2 VSS sky130_fd_pr__res_high_po_0p35 l=450
xcf2 o2 a2 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xrf2 o2 a2 VSS sky130_fd_pr__res_high_po_0p35 l=900

* SCHMITT REFERENCE
* Replica of the comparator with its input tied to its output, so vm follows the trip point.
* The lvt pfet keeps the trip near VDD/2 at ss_cold, where the window would otherwise sit off centre.
* Areas give an input-referred offset near 0.4 mV sigma at tt. At ff_hot the mirror pfets leave
* triode and their mismatch doubles it.
xhr vr IBL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrpr vm vm vr VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnr vm vm VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcvm vm VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; holds vm still against the carrier through Rb3

* SCHMITT INPUT
* Rb3/(Rb3+R2) and Cfb/(Cc3+Cfb+parasitics) are both about 1/32, so the window at n is the same
* from rest and on every edge (no decay between ringing cycles in a pause).
* vm is a diode of about 20 kohm, so R2's current alone would move it by 15 mV with the output state
* and double the window. R2b carries the opposite current from e, and vm stays put.
xcc3 o2 n sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xrb3 vm n VSS sky130_fd_pr__res_high_po_0p35 l=43
xr2 n fb VSS sky130_fd_pr__res_high_po_0p35 l=1340
xcfb fb n sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xr2b vm eg VSS sky130_fd_pr__res_high_po_0p35 l=1383 ; R2 plus Rb3

* R2b is opened in power-down, where e sits at VDD and would draw 1.6 uA through the replica.
* Both halves pass a rail level, so the gate conducts at ss_cold.
xgn eg pdb e VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp eg PD e VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* COMPARATOR
* Two copies of the replica, repeated rather than drawn with nf, because the kit's nf=2 and nf=4
* devices do not scale like copies and left a 6 mV trip offset at ff_hot.
xhca vc IBL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhcb vc IBL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcpa c n vc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb c n vc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcna c n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcnb c n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcoff c pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* COMPARATOR LOAD
* Rl to a replica of the next stage holds c within about 150 mV of that stage's trip point, so c
* rests near its trip and slews only that far. Without it c rests at a rail, and each trip needed
* 5 to 20 mV of overdrive at n beyond the window, most at ff_hot.
* No current flows in Rl when c sits at vm2, so the load does not move the trip.
xhl vl IBL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlpr vm2 vm2 vl VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnr vm2 vm2 sl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlsw sl pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the path from xcoff through Rl in power-down
xrl c vm2 VSS sky130_fd_pr__res_high_po_0p35 l=30

* SECOND STAGE
xhd vd IBL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdp d c vd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn d c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FEEDBACK AND OUTPUT BUFFERS
* R2 and Cfb load fb with about 150 fF, so they get their own driver and the replica stage stays light.
xen e d VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xep e d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn fb e VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp fb e VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon OUT e VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop OUT e VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wh_limiter
