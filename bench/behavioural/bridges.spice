* ----------------------------------------------------------------------------
* bridges.spice : bench links between behavioural and transistor blocks
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- complement
* The transistor pump steers on true and complement gates, and the behavioural
* PFD gives only the true ones. The complement is taken from the dac_bridge
* output itself, so it keeps the 20 ps edges and adds no delay.
.subckt complement a y vdd vss
Binvert y vss V = V(vdd,vss) - V(a,vss)
.ends complement
