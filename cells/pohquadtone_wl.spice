* pohquadtone estimated wire loads
* Schematic-level decks connect this to the top instance by hierarchical node names. Values are
* estimates for routes between blocks at about 0.1 fF/um of metal 2 plus vias. qosc_core's own nodes
* come from its extraction, so only the routes that leave it are here.
.subckt pohquadtone_wl ib_a ib_b ib_c vctl vdet vrep out_i out_q vss

* bias routes, about 150 um each
Cib_a ib_a vss 15f
Cib_b ib_b vss 15f
Cib_c ib_c vss 15f

* out_i to q_servo, out_q to the detector and q_servo
Cw out_i vss 5f
Cx out_q vss 15f

* amplitude loop
Cvctl vctl vss 10f
Cvdet vdet vss 5f
Cvrep vrep vss 5f

.ends pohquadtone_wl
