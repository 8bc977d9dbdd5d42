* Coils are L with series R for Q = 10 at 2.4 GHz (R = 2 pi 2.4 GHz L / 10). The kit
* has no inductor model, and the coils sit outside the drawn core.
.param rchoke=2.47
.subckt caurb_load rfin rfout g d vpa vss

* INPUT MATCH
* The gate bus is about 7 pF behind 3 ohm of unit gate resistors. The shunt coil and
* the series capacitor present 3.7 + j3.4 ohm to it at 2.4 GHz, a step of about 13:1
* (network Q near 3.5), so S21 moves little with the MIM and MOS corners.
lin rfin lin_r 0.8n
rin lin_r vss 1.21
xcin rfin g cap_cmim w=76.6u l=76.6u $ 8.8 pF

* RF CHOKE
* rchoke defaults to the choke's Q = 10 series resistance
lch vpa lch_r 1.64n
rch lch_r d {rchoke}

* OUTPUT MATCH
* Tuned on the extracted core, whose drain carries about 1.2 pF of wiring on top of
* the devices' own. At tt both ports are then matched (S11 -21 dB, S22 -18 dB), so
* S21 is near the most that this driver and Q = 10 coils give.
xcout d rfout cap_cmim w=72u l=72u $ 7.8 pF
lout rfout lout_r 1.3n
rout lout_r vss 1.96

.ends caurb_load
