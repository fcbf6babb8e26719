TMR flip-flops
==============

hitmr_tmrdfpq_1 holds three copies (a, b and c) of one transmission-gate master-slave flip-flop and a majority voter whose output is Q. Every copy has its own clock inverters, and no internal net is shared between copies, so a single upset or transient inside the cell disturbs one copy at most. Only CLK and D reach all three copies. The cell assumes no power-up state: the Verilog model gives X on Q until the first rising edge of CLK, and the first edge sets all copies alike.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLK
     - input
     - clock, rising edge, one pin whose LEF port lists its Metal1 in every copy
   * - D
     - input
     - data, one pin with its Metal1 in every copy
   * - Q
     - output
     - majority of the three copies' outputs
   * - VDD, VSS
     - supply
     - rails at 3.78 um (VDD) and at 0 and 7.56 um (VSS)

Circuit
-------

The copy is described once (hitmr/cells/parts/dff_copy.toml) and placed as three instances, so the copies are identical by construction. Its devices have the widths of sg13g2_dfrbpq_1 without the reset devices. The output voter is the circuit of hitmr_maj3_1. Its mirror gate is drawn at 0.42 and 0.64 um, because at the 0.64 and 0.94 um of hitmr_maj3_1 no placement left a Metal1 track for its three inputs in the one half where every copy has its Q. The output inverter keeps the kit's 0.74 and 1.12 um for the drive of Q.

The nets of each copy take the copy's name as a suffix (master_a, slave_b, Q_c), and every net that has Metal1 carries a text label of its own in the top cell, without a pin shape, so that the upset benches reach the master and slave nodes of each copy. The nodes between two stacked devices that share an uncontacted junction (n2 and p1 of each copy) have no Metal1 and no label.

Layout
------

From left to right the cell holds copy a, the output voter, copy b, a strip of substrate and well ties of four sites and copy c. The copy is assembled once from its two blocks and placed three times, and the cell's nets (CLK, D and each copy's Q) run on Metal3 in one call of the bridge router, which takes the copies' own Metal2, Via2 and Metal3 as blockages. The copies never sit above one another in the two halves, so a strike on the PMOS of one copy cannot reach another copy's PMOS across the shared NWell.

Separation of the copies
------------------------

Every diffusion of one copy is at least 2.0 um from every diffusion of another copy. The figure is the range of charge sharing between NMOS (or between PMOS) transistors at 130 nm that Qi et al. give in Radiation-Hardened Memory Cell for Ultralow Power Space Applications (section III, on the layout of its Fig. 6), citing Amusan et al., Charge Collection and Charge Sharing in a 130 nm CMOS Technology (IEEE Transactions on Nuclear Science, 2006). The citing text does not state the ion or the LET behind the figure, and the primary paper could not be read here, so the figure is taken as the cited range and not as a measured one. A 90 nm design gives 5 um as the minimum of earlier work (Haghi and Draper, The 90 nm Double-DICE Storage Element To Reduce Single-Event Upsets, abstract). That work is not identified there, and the figure is not adopted.

The separation holds between every diffusion and not only between storage drains, because a filtered D, a feedback voter's output or a scan-mux output of one copy can share a strike with the master node of the next and write the same wrong value into two copies. No bench strikes two copies together, because a strike that deposits a critical charge on two copies defeats any TMR cell, so the distance is the check. The voter (7 sites) keeps copies a and b apart, and the tie strip copies b and c.

The bench separation_tmrdfpq_1 (``python -m hitmr.cli separation hitmr_tmrdfpq_1``, hitmr.layout.separation) reads the drawn GDS, assigns each Activ island to the copy whose labelled nets its sources and drains carry, and prints the least distance between islands of different copies (least_um) with the pair that sets it. It fails when a copy has no island, when an island carries nets of two copies, or when an island has no labelled net. On the layout of commit 1c6ea73 it printed 2.260 um, between an island of copy b (slave_out_b, p2_b) and one of copy c (clkn_c, clkp_c) across the tie strip, against the specification's 2.0 um (row tmrdfpq_1_copy_separation).

Area
----

The cell is 65 sites wide (31.20 um, 235.87 um2, 2.81 um2 a device), against the specification's goal of 170.55 um2, the area of three sg13g2_dfrbpq_1 and the kit composition of the voter, 1.38 times the goal. Each copy is 18 sites (65.32 um2) against the 48.99 um2 of one sg13g2_dfrbpq_1. The miss stands in signoff/pending.
