* pawgap comparator

.subckt pawgap_comp va vb en az strobe comp vdd dvdd vss

* shift en and az to vdd
Xshift_en en en_high en_high_b vdd dvdd vss pawgap_lvshift
Xshift_az az az_high az_high_b vdd dvdd vss pawgap_lvshift

* amplify and store the preamp offset
Xpreamp va vb az_high az_high_b en_high en_high_b latch_p latch_n vdd vss pawgap_preamp

* decide on dvdd
Xlatch latch_p latch_n strobe comp dvdd vss pawgap_latch

* add estimated wire loads
Cwire_latch_p latch_p vss 5f
Cwire_latch_n latch_n vss 5f
Cwire_az az_high vss 5f
Cwire_az_b az_high_b vss 5f
Cwire_en en_high vss 5f
Cwire_en_b en_high_b vss 5f
Cwire_comp comp vss 5f

.ends pawgap_comp
