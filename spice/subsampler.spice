* Subsampler

.subckt subsampler ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fref en q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* Isolation inverters
xiso0 vss vdd ph0 iso0 INVx1_ASAP7_75t_R
xiso1 vss vdd ph1 iso1 INVx1_ASAP7_75t_R
xiso2 vss vdd ph2 iso2 INVx1_ASAP7_75t_R
xiso3 vss vdd ph3 iso3 INVx1_ASAP7_75t_R
xiso4 vss vdd ph4 iso4 INVx1_ASAP7_75t_R
xiso5 vss vdd ph5 iso5 INVx1_ASAP7_75t_R
xiso6 vss vdd ph6 iso6 INVx1_ASAP7_75t_R
xiso7 vss vdd ph7 iso7 INVx1_ASAP7_75t_R

* Clock gates, one for each pair of flops that read the same two phases
* en must only change while fref is low. A rising en during a high fref
* clocks the flops at the wrong instant and gives one false word.
* One gate for all eight flops gave a clock edge of 28 ps at ss_hot with doubled
* wire loads, and the flops sampled too late for the bench to find their decision.
xgate0 vss vdd en fref clock0 AND2x2_ASAP7_75t_R
xgate1 vss vdd en fref clock1 AND2x2_ASAP7_75t_R
xgate2 vss vdd en fref clock2 AND2x2_ASAP7_75t_R
xgate3 vss vdd en fref clock3 AND2x2_ASAP7_75t_R

* Sense-amplifier flops
xflop0 iso0 iso4 clock0 q0 qb0 vdd vss saff
xflop1 iso1 iso5 clock1 q1 qb1 vdd vss saff
xflop2 iso2 iso6 clock2 q2 qb2 vdd vss saff
xflop3 iso3 iso7 clock3 q3 qb3 vdd vss saff
xflop4 iso4 iso0 clock0 q4 qb4 vdd vss saff
xflop5 iso5 iso1 clock1 q5 qb5 vdd vss saff
xflop6 iso6 iso2 clock2 q6 qb6 vdd vss saff
xflop7 iso7 iso3 clock3 q7 qb7 vdd vss saff

.ends subsampler
