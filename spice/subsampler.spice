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

* Clock gate
* en must only change while fref is low. A rising en during a high fref
* clocks the flops at the wrong instant and gives one false word.
xgate vss vdd en fref clock AND2x2_ASAP7_75t_R

* Sense-amplifier flops
xflop0 iso0 iso4 clock q0 qb0 vdd vss saff
xflop1 iso1 iso5 clock q1 qb1 vdd vss saff
xflop2 iso2 iso6 clock q2 qb2 vdd vss saff
xflop3 iso3 iso7 clock q3 qb3 vdd vss saff
xflop4 iso4 iso0 clock q4 qb4 vdd vss saff
xflop5 iso5 iso1 clock q5 qb5 vdd vss saff
xflop6 iso6 iso2 clock q6 qb6 vdd vss saff
xflop7 iso7 iso3 clock q7 qb7 vdd vss saff

.ends subsampler
