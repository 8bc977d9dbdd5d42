* Coils are L with series R for Q = 10 at 2.4 GHz (R = 2 pi 2.4 GHz L / 10). The kit
* has no inductor model, and the coils sit outside the drawn core.
.param rchoke=2.47
.subckt caurb_load rfin rfout g d vpa vss

* INPUT MATCH
* 8 pF is nearly a short at 2.4 GHz, so L_in tunes out the gate and S21 moves little
* with the MIM corners
xcin in_r g cap_cmim w=73u l=73u
lin rfin lin_r 1.45n
rin lin_r vss 2.19

* STABILISATION
* The 1.6 mm driver alone is only conditionally stable at 2.4 GHz (K near 0.3), so
* the pad is loaded by 300 ohm and the series capacitor by 5 ohm, for K above 1.
xrpad rfin vss vss rppd w=2u l=2.1u b=0
xrser rfin in_r vss rppd w=30u l=0.3u b=0

* RF CHOKE
* rchoke defaults to the choke's Q = 10 series resistance
lch vpa lch_r 1.64n
rch lch_r d {rchoke}

* OUTPUT MATCH
* 3.6 pF and 4.21 nH give S22 under -20 dB at tt, high range
xcout d rfout cap_cmim w=49.1u l=49.1u
lout rfout lout_r 4.21n
rout lout_r vss 6.35

.ends caurb_load
