.subckt wh_sense VDD VSS IN SENSE PD IBL

* POWER-DOWN
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xboff IBL pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NMOS BIAS
xbref nb IBL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA, a copy of the limiter's diode
xbdn nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboffn nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FOLLOWER SUPPLY
* The followers' drains open at VDD in power-down, so none of them conducts from the supply
* whatever its gate does while the bias lines settle.
xfsw vdf PD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MID-RAIL REFERENCE
* vb falls to VSS in power-down, and the input and threshold nodes are held there with it, so all
* three rise together with matched time constants when PD is released.
xvbsw vbt PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrvt vbt vb VSS sky130_fd_pr__res_high_po_0p35 l=324
xrvb vb VSS VSS sky130_fd_pr__res_high_po_0p35 l=324
xcvb vb VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* INPUT COUPLING
* Cc of about 0.97 pF against the node's gates and detector keeps about 0.75 of the carrier (7.3
* to 8.4 mV peak of a 10 mV carrier), which the comparator's offset must stay well below, and loads
* RFIN with about 0.25 pF.
xcc IN ina sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrba vb ina VSS sky130_fd_pr__res_high_po_0p35 l=690 ; 0.77 Mohm, so ina rises with thr after PD (SENSE start-up 8.2 us at ss_cold as built; 10.6 us at 1 Mohm with a smaller Cfb2)
xpda ina PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* THRESHOLD NODE
* thr sits at vb and steps by the detector readings through Cfb1 and Cfb2 on every SENSE edge.
* Rb and the node's capacitance (the comparator's gate included) give about 1.3 us, so the trip
* point held through a pause relaxes slower than any ringing decays.
xrbt vb thr VSS sky130_fd_pr__res_high_po_0p35 l=1500
xct thr VSS sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xpdt thr PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DIRECT DETECTOR
* Follower peak detector on the coupled input, released to its replica through Rrel. The follower
* and its replica copies are 40 um2 each, because their mismatch goes straight into the window.
xf1 vdf ina h1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xk1 h1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.487 as=0.487 pd=3.84 ps=3.84 ; 0.5 uA, 13 um2 so that its mismatch moves the reading little
xch1 h1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrr1 h1 hr1 VSS sky130_fd_pr__res_high_po_0p35 l=675
xpdh1 h1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Replica of eight copies, so the charge that the window feedback and the release bring to it
* moves it little. Its own hold capacitor takes the charge of each SENSE edge.
xr1a vdf vb hr1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1b vdf vb hr1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1c vdf vb hr1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1d vdf vb hr1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1e vdf vb hr1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1f vdf vb hr1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1g vdf vb hr1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1h vdf vb hr1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkr1a hr1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.487 as=0.487 pd=3.84 ps=3.84
xkr1b hr1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.487 as=0.487 pd=3.84 ps=3.84
xkr1c hr1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.487 as=0.487 pd=3.84 ps=3.84
xkr1d hr1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.487 as=0.487 pd=3.84 ps=3.84
xkr1e hr1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.487 as=0.487 pd=3.84 ps=3.84
xkr1f hr1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.487 as=0.487 pd=3.84 ps=3.84
xkr1g hr1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.487 as=0.487 pd=3.84 ps=3.84
xkr1h hr1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.487 as=0.487 pd=3.84 ps=3.84
xchr1 hr1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xpdr1 hr1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* GAIN OF EIGHT
* Ci8/Cf8 from RFIN itself. Rf8 sets the DC at the amplifier's own trip and is three times the
* reactance of Cf8 at the carrier.
xci8 IN i8 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf8 g8 i8 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xrf8 g8 i8 VSS sky130_fd_pr__res_high_po_0p35 l=1350
xn8 g8 i8 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp8a g8 IBL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp8b g8 IBL VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* AMPLIFIED DETECTOR
xf2 vdf g8 h2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk2 h2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.14 uA, so the droop between peaks stays well below the reading
xch2 h2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xrr2 h2 hr2 VSS sky130_fd_pr__res_high_po_0p35 l=1350
xpdh2 h2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The replica's gate is the amplifier's input, low-passed, which sits at the output's DC level.
* Rdelta drops the replica's 1.1 uA, so the low level of f2 lies below the replica and gives the floor.
xrlp i8 r8 VSS sky130_fd_pr__res_high_po_0p35 l=450
xclp r8 VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xr2a vdf r8 hr2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr2b vdf r8 hr2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr2c vdf r8 hr2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr2d vdf r8 hr2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr2e vdf r8 hr2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr2f vdf r8 hr2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr2g vdf r8 hr2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr2h vdf r8 hr2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrd hr2 hr2f VSS sky130_fd_pr__res_high_po_0p35 l=40 ; 50 mV at 1.1 uA, the floor and a lift of the amplified reading at 20 to 50 mV
xkr2a hr2f nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkr2b hr2f nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkr2c hr2f nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkr2d hr2f nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkr2e hr2f nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkr2f hr2f nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkr2g hr2f nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkr2h hr2f nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xchr2 hr2f VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xpdr2 hr2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WINDOW FEEDBACK
* f1 and f2 sit at the replica levels while SENSE is high and at the hold nodes while it is low,
* so thr drops by the window on SENSE's rise. The levels lie anywhere from 0.2 V to 1.3 V, so the
* gates are LVT in both halves.
xcfb1 f1 thr sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 ; direct share, sets the window at 300 mV to 1 V
xt1hn h1 sbi f1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1hp h1 si f1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1rn hr1 si f1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1rp hr1 sbi f1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

xcfb2 f2 thr sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 ; amplified share, sets the window from 20 to 100 mV; sized against the larger Cc, which passes more of the carrier to ina than to the gain-of-eight stage
xt2hn h2 sbi f2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2hp h2 si f2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2rn hr2f si f2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2rp hr2f sbi f2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPARATOR
* At 10 mV the coupled carrier is about 7.5 mV peak and the half window near 1.5 mV, so the offset
* referred to ina must stay near 1 mV sigma, or a sample's trip points both leave the carrier's
* swing and SENSE stops. A PMOS mirror load of a fast size refers several mV to the input, so the
* pair is resistor-loaded and the mirror comes two stages later, where its offset is divided by
* the gain of both stages ahead (ina to o1 is 150 to 300 at the carrier, .ac at the three
* corners). The pair keeps the tail current and length of the old single-stage comparator and is
* 64 um2 a side: 0.96 mV sigma at tt (30 DC samples), mostly the pair. A larger pair loads thr
* further and pulls it along with ina through the tail.
xpa oa ina ta VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpb ob thr ta VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpta ta nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptb ta nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrla VDD oa VSS sky130_fd_pr__res_high_po_0p35 l=135 ; 150 kohm at 5 uA: 0.75 V drop, gain 10 to 12 at the carrier
xrlb VDD ob VSS sky130_fd_pr__res_high_po_0p35 l=135

* Second resistor-loaded stage at half the current and twice the load, so sa and sb sit at oa and
* ob's level and the mirror stage's pair keeps its headroom at ss_cold.
xsa sb oa ts VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb sa ob ts VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsta ts nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsa VDD sa VSS sky130_fd_pr__res_high_po_0p35 l=270 ; 300 kohm
xrsb VDD sb VSS sky130_fd_pr__res_high_po_0p35 l=270

* Mirror stage: differential to single-ended. Rc across the load's halves limits o1's swing, so o1
* does not slew rail to rail before the second stage trips.
xca o1d sb tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb o1 sa tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctl tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 uA
xcla o1d o1d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclb o1 o1d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc o1 o1d VSS sky130_fd_pr__res_high_po_0p35 l=135

* Second stage: four copies of the load against the 5 uA sink, so it rests at balance.
xc2pa o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2pb o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2pc o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2pd o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2n o2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2off o2 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; SENSE low in power-down

* OUTPUT INVERTERS
* o2 crosses mid-rail slowly, so the first inverter is longer than minimum to limit its through
* current (5 uA at ff_hot at minimum length). At 1 um its gate slowed o2's fall, and SENSE's rise,
* by about 0.7 ns more than at 0.5 um.
xi1n si o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p si o2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n sbi si VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2p sbi si VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.84 ps=3.84
xon SENSE sbi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop SENSE sbi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wh_sense
