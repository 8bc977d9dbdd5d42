* Coils are L with series R for Q = 10 at 2.4 GHz (R = 2 pi 2.4 GHz L / 10). The kit
* has no inductor model, and the coils sit outside the drawn core.
.param rchoke=2.47
.subckt caurb_load rfin rfout g d vpa vss

* INPUT MATCH
* The gate is about 7 pF behind 3 ohm of unit gate resistors. The shunt coil takes
* 50 ohm down to that level and the series capacitor trims the reactance, for a
* network Q near 4, so S21 moves little with the MIM and MOS corners.
lin rfin lin_r 0.8n
rin lin_r vss 1.21
xcin rfin g cap_cmim w=76.6u l=76.6u $ 8.8 pF

* RF CHOKE
* rchoke defaults to the choke's Q = 10 series resistance
lch vpa lch_r 1.64n
rch lch_r d {rchoke}

* OUTPUT MATCH
* The choke tunes out most of the 2.6 pF at d, and the series capacitor with the
* shunt coil takes 50 ohm up to the drain's optimum load
xcout d rfout cap_cmim w=82u l=82u $ 10.1 pF
lout rfout lout_r 1.67n
rout lout_r vss 2.52

.ends caurb_load
