* pohquadtone estimated wire loads
* Schematic-level decks connect this to the top instance by hierarchical node names. Values are
* estimates for routes between blocks at about 0.1 fF/um of metal 2 plus vias, and are dropped
* once a block is replaced by its extraction.
.subckt pohquadtone_wl ib_a ib_b ib_c z vctl vdet vrep out_i out_q vss

* bias routes, about 150 um each
Cib_a ib_a vss 15f
Cib_b ib_b vss 15f
Cib_c ib_c vss 15f

* core nodes inside the drawn block, out_i and out_q also run to q_servo
Cz z vss 10f
Cw out_i vss 15f
Cx out_q vss 25f

* amplitude loop, out_q also runs to the detector
Cvctl vctl vss 10f
Cvdet vdet vss 5f
Cvrep vrep vss 5f

.ends pohquadtone_wl
