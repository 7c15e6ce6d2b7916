Drawn core
==========

The charge pump, the loop filter and the VCO are drawn by one Magic Tcl script each (``layout/``), which places the kit's device generators and wires them. ``make layout`` writes the GDS to ``build/layout``, and ``make plots`` draws the PNGs below from it (``scripts/plot_layout.py``, with the kit's layer colours). Each block has its own sign-off configuration (``signoff/wh_charge_pump.toml``, ``signoff/wh_loop_filter.toml``, ``signoff/wh_vco.toml``) with DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and Netgen, capacitance extraction and rows on the block alone. The whole circuit's configuration names the three layouts, so every bench of ``signoff/wurren_hold.toml`` simulates their extracted netlists. The bias, limiter, SENSE, lock detector and logic are not drawn yet, and neither is the core's top level that joins the blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Extracted wiring (fF)
     - Devices matched
   * - ``wh_charge_pump``
     - 140.5 x 61.1
     - 8,587
     - 817
     - 77
   * - ``wh_loop_filter``
     - 411.5 x 226.3
     - 93,085
     - 7,040
     - 86
   * - ``wh_vco``
     - 105.5 x 36.5
     - 3,848
     - 280
     - 47

Figures are from ``signoff run`` of each block's configuration on 2026-12-24 (commit 671a38b), which ended SIGNOFF PASS for all three with zero DRC errors and an LVS match.

Charge pump
-----------

.. image:: layout_wh_charge_pump.png

The source units (the five bias diodes, the main and auxiliary sources and the NMOS reference's feed, all 4/8 um PMOS) form one row with shorted dummies at both ends. The main source and the reference feed flank the middle auxiliary unit, so that the main and auxiliary sources share a centroid, and the bias diodes take the outer places. The sink units (2/8 um NMOS) form a second row, ordered dummy, bt1, na1, nm, na2, nr, na3, bt2, dummy, with the main, auxiliary and tail units centred on na2. The decode is the schematic's own transistors in one PMOS and one NMOS row that share a routing channel, with the steering switches and the replica buffer at its end. OUT and rep run on adjacent tracks (9.5 fF between them). The replica's 1 pF MIM sits beside the logic rows, and the four 75 um divider bars are one kit resistor cell.

.. list-table:: Rows of ``signoff/wh_charge_pump.toml`` (``benches/pump_output.sp``, ideal 5 uA on IBCP, extracted)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Tracking current, OUT at 0.9 V (uA)
     - 3.6 to 4.4
     - 3.988
     - 3.949
     - 3.995
   * - UP/DN mismatch, LOCKD high, OUT at 0.9 V (%)
     - -2 to 2
     - -0.51
     - -0.24
     - -0.54

The bench is DC, so the extraction moves neither figure.

Loop filter
-----------

.. image:: layout_wh_loop_filter.png

C1 is 83 MIM units of 30 x 30 um on a 12 x 7 grid at the generator's pitch, placed one by one because 83 fills no rectangle. C2 takes the 84th place in the bottom right corner, next to the zero resistor, so VCTRL stays short. The bottom plates are one metal 3 sheet on VSS, which leaves out the corner under VCTRL. The top plates join up each column on metal 4 into a bus above the array. The zero resistor's two 52 um segments lie side by side in one guard ring at the right, which is the block's substrate tie.

.. list-table:: Rows of ``signoff/wh_loop_filter.toml`` (``benches/filter_ac.sp``)
   :header-rows: 1

   * - Row
     - Limit
     - tt extracted (schematic)
     - ss_cold extracted (schematic)
     - ff_hot extracted (schematic)
   * - C1 (pF)
     - 125 to 195
     - 157.9 (150.9)
     - 176.3 (169.3)
     - 140.5 (133.5)
   * - C2 (pF)
     - 0.45 to 0.8
     - 0.640 (0.605)
     - 0.717 (0.682)
     - 0.567 (0.532)
   * - Zero resistor (kohm)
     - 40 to 60
     - 50.0 (50.0)
     - 54.5 (54.5)
     - 44.8 (44.8)

Extraction adds a constant 7.0 pF to C1 and 35 fF to C2. Most of it is metal 4 over metal 3 inside each MIM unit, which Magic reports beside the kit's MIM model, so it is probably counted twice (``doc/failures.rst``).

VCO
---

.. image:: layout_wh_vco.png

A PMOS row lies above a metal 3 routing channel with the NMOS row below. The channel is split so that the PMOS row reaches only its upper half and the NMOS row only its lower half, and metal 4 jumpers join the halves of a net, so no two connections cross. The three ring stages are drawn by one loop, with the same devices at the same offsets and the same routing. Each stage is mirrored about its pair (gate capacitor, tail half, pair, tail half, gate capacitor), with its loads centred below it, and each 12/2 tail is two 6/2 halves. No dummies are drawn beside the pairs, since each device has its own guard ring. The ring tracks are ordered so that neighbours are one stage apart in phase, because outn and outp side by side coupled 4 fF that counts twice. VCTRL leaves the V-I gate through a bottom contact, passes under the VSS rail and runs to the left edge between VSS metal 2 lines under a VSS metal 3 plate. In the extraction it couples only to VSS (1.79 fF), vis (0.25 fF) and IBV (0.23 fF), and not to CK or any ring node.

The wiring adds 17 to 25 fF to each ring node, about a tenth of its load. With the schematic's 4/5.6 um gate capacitors the locked VCTRL rose to 1.214 V at ss_cold, next to the pump's limit of VDD - 0.4 V (1.22 V). The gate capacitors are now 4/5.0 um, which restores the schematic's old tuning with the extracted ring.

.. list-table:: Rows of ``signoff/wh_vco.toml`` (``benches/vco_tune.sp``, ideal 5 uA on IBV, clkbuf_4 on CK, extracted)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - VCTRL at 27.12 MHz (V)
     - 0.5 to 1.2
     - 0.848
     - 1.097
     - 0.742
   * - Tuning gain there (MHz/V)
     - 15 to 45
     - 33.4
     - 22.0
     - 36.4

Layout fault
------------

``tests/faults/filter_column_unstrapped.patch`` stops the loop that straps the C1 top plates one column short, so the last column's six units float. ``signoff/wh_loop_filter.toml`` lists it, and LVS catches it (nine nets in the layout against three). The two design faults of the whole circuit that touch drawn blocks (the tenfold C2 and the narrow pump diodes) are planted in the schematic and the layout alike, since the benches simulate the extracted netlists.
