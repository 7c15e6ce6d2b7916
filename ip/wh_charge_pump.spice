.subckt wh_charge_pump VDD VSS UP DN LOCKD PD PARK IBCP OUT

* CONTROL DECODE
Xoff_p1 off1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xoff_p2 offb PARK off1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xoff_n1 offb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_n2 offb PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

Xpki_p parking offb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xpki_n parking offb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

Xlki_p lockdb LOCKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xlki_n lockdb LOCKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* UP MAIN: upm_b = !(UP & offb)
Xupm_p1 upm_b UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xupm_p2 upm_b offb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xupm_n1 upm_b UP upm_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xupm_n2 upm_x offb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xupmi_p upm upm_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xupmi_n upm upm_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DOWN MAIN: dnm_b = !(DN & offb)
Xdnm_p1 dnm_b DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdnm_p2 dnm_b offb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdnm_n1 dnm_b DN dnm_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdnm_n2 dnm_x offb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdnmi_p dnm dnm_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdnmi_n dnm dnm_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* UP AUXILIARY: upa_b = !(UP & offb & !LOCKD)
Xupa_p1 upa_b UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xupa_p2 upa_b offb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xupa_p3 upa_b lockdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xupa_n1 upa_b UP upa_x VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xupa_n2 upa_x offb upa_y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xupa_n3 upa_y lockdb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xupai_p upa upa_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xupai_n upa upa_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DOWN AUXILIARY: dna_b = !(DN & offb & !LOCKD)
Xdna_p1 dna_b DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdna_p2 dna_b offb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdna_p3 dna_b lockdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdna_n1 dna_b DN dna_x VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xdna_n2 dna_x offb dna_y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xdna_n3 dna_y lockdb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xdnai_p dna dna_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdnai_n dna dna_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS LINE TERMINATION
* Unit PMOS is 4/8 um at 1 uA, long for output resistance at VDD-0.4 V and sized for about 1.6% sigma of UP/DN mismatch
Xpr1 IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpr2 IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpr3 IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpr4 IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpr5 IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* No switch pulls IBCP to VDD during PD. The bias block's keeper draws about 40 nA from the
* line instead, so the diodes hold it 0.3 to 0.4 V above its working level, where a pull-up
* to VDD left it 1.2 to 1.35 V above, and its 2 pF of PMOS gates need not slew back from VDD.

* NMOS REFERENCE
* Unit NMOS is 2/8 um at 1 uA
Xpf nbias IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnr nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnr_off nbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SOURCE CURRENTS
Xpm psm IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpa1 psa IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpa2 psa IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpa3 psa IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINK CURRENTS
Xnm nsm nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xna1 nsa nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xna2 nsa nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xna3 nsa nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STEERING SWITCHES
* Every source runs all the time and is steered either to OUT or to the replica node rep,
* which the buffer holds at OUT, so no source drain jumps when a switch closes.
* Each OUT-side switch has a half-channel dummy on OUT driven in antiphase.
Xspm_o OUT upm_b psm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xspm_r rep upm psm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdpm OUT upm OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

Xspa_o OUT upa_b psa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xspa_r rep upa psa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdpa OUT upa OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

Xsnm_o OUT dnm nsm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsnm_r rep dnm_b nsm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdnm OUT dnm_b OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

Xsna_o OUT dna nsa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsna_r rep dna_b nsa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdna OUT dna_b OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REPLICA BUFFER
* LVT loads and pair keep rep within 35 mV of OUT from 0.4 V to VDD-0.4 V at every corner.
* With standard loads the pair left saturation above 0.96 V at ss_cold.
Xbi1 bd OUT tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbi2 rep rep tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbl1 bd bd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbl2 rep bd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbt1 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbt2 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrep rep VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF absorbs the unbalanced current of a pulse

* PARKING DIVIDER
* OUT is the divider's tap, and its two switches sit at the rails, where they are fully on at
* every corner (about 2 kohm of the park path at ss_cold). Each half is 151 kohm at tt
* (138 to 162 kohm over the corners). Parked, the divider costs 3.3 uA per volt of VDD
* (6.0 uA at 1.8 V) and holds VCTRL 7 to 11 mV below VDD/2 through 77 kohm (71 to 83).
* With the filter's 50 kohm and 151 pF that is a 19 us time constant at tt, and VCTRL comes
* within 20 mV of the park level from either rail in 64 us at tt and 75 us at ss_cold.
* Not parking, both switches are off at a rail, and the path leaks under 0.01 nA onto
* VCTRL at ff_hot.
Xpv_t dtop offb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrt1 dtop rt1 VSS sky130_fd_pr__res_high_po_0p35 l=75
Xrt2 rt1 OUT VSS sky130_fd_pr__res_high_po_0p35 l=75
Xrb1 OUT rb1 VSS sky130_fd_pr__res_high_po_0p35 l=75
Xrb2 rb1 dbot VSS sky130_fd_pr__res_high_po_0p35 l=75
Xpv_b dbot parking VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wh_charge_pump
