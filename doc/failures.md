# Design failures

Each entry gives what failed, the cause and the fix. Figures name the run that made them.

## Driver reads 8% to 15% high against its replica

The first simulation of the driver unit (`make unit`, benches/unit.sp, schematic, one 16 um unit at l = 0.26 um) showed that 250 mV more drain voltage raises the unit current by 8.3% at 15 uA/um and by 13.3% at 3.75 uA/um at tt, and by up to 14.8% at slow. The replica drain is held 250 mV below the supply while the driver drain sits near the supply, so the low-range tracking mean alone would be about +13%, past the 10% row before any mismatch, and the ratio would come out near 0.262.

Cause: drain-induced barrier lowering at l = 0.26 um. gds/Id is 0.35 /V to 0.62 /V, four to six times what the plan assumed. Note that the intrinsic gain gm/gds stays at 29 to 31 over both densities and all three corners, so the error expressed at the gate is nearly constant at 7.7 mV to 8.2 mV for a 250 mV step.

Fix: the reference sinks a small current (ioff) at the feed's middle node, so R1 lowers the driver gate by about 8 mV below the replica gate. ioff is a fixed fraction of the constant-gm current, so the drop follows the beta multiplier's resistor voltage, which falls at slow and rises at fast much as the needed offset does. The choke resistance is kept small (2.47 ohm) because its drop changes the drain-voltage difference between the ranges.

## Gate offset tracked the corners too steeply

With ioff a fixed fraction of the constant-gm current and sunk at the far end of R1, the gate offset came out at 4.6 mV, 6.9 mV and 9.7 mV (slow, tt, fast) against about 5.9 mV, 6.7 mV and 7.1 mV needed (dc bench, schematic). The tracking mean was +2.7% in the low range at slow and -2.8% in the high range at fast, and the low range at slow missed its row under mismatch: -5.5% to +12.5% (dc bench, 30 samples, schematic).

Cause: the beta multiplier's resistor voltage moves by -33% and +39% from tt to the slow and fast corners, while the needed offset follows the drain-voltage step, which is 0.208 vdd and so moves by only 10%.

Fix: R1 is split into R1a (1 kohm) and R1b (5 kohm), and the offset is set across R1a by two sinks of about equal size. ioff (3.3 uA at tt) still follows the constant-gm current, and an rppd of 127 kohm from the tap to ground draws a current that follows the gate voltage, which is high at slow and low at fast. The sum follows the needed offset within about 1 mV. The extra sink is larger in the high range, so the fixed mirror unit was drawn 1.6% narrower to centre the range ratio.

## Driver only conditionally stable in the fixture

The first match (series 8 pF, shunt 1.5 nH at the input) gave S21 of 16.9 dB but S11 of +3 dB at tt (sp bench, schematic). The 1.6 mm driver alone has a Rollett factor near 0.3 at 2.4 GHz.

Cause: feedback through the driver's gate-drain capacitance with an inductive output load.

Fix: the application fixture loads the input pad with 300 ohm and puts 5 ohm in series with the input capacitor. S21 is 11.3 dB at tt, and the Rollett factor stays above 1.13 from 0.1 GHz to 20 GHz at every corner.

## Rectification bench too slow for CI

The first rect bench took 11 minutes a corner with gear integration at 10 ps steps.

Cause: 100 separate driver instances at 2.4 GHz for 1.2 us in each range.

Fix: the burst now starts at the operating point, so only the 1 us burst is simulated, and the bench uses trapezoidal integration, which agreed with gear within 15 uV on the averaged gate level over a 0.1 us trial (against a 3 mV row). A trial at reltol = 1e-3 moved the result by 200 uV and was rejected.

## Reference start-up and offset sink

The first start-up branch sensed M1's gate through a weak pull-up. Its kick reached only about 0.1 uA and it drew 0.84 uA of static current. It now senses a copy of the mirror cell's current and kicks vp to ground with a rail-to-rail inverter, which moved the slow corner's 50% start from 0.84 V to 0.63 V of supply (ref bench).

A single long NMOS for the offset sink changed its current by 5% to 6% from 0.25 V to 0.65 V even at l = 30 um. A self-cascode with one wide finger on top changes by 0.5% to 0.8%.

## Replica loop too slow, then offset

A linear two-stage loop with the UGB held near 1 MHz took about 5 us a toggle, because the first stage must be tiny against the replica's own gain. A slew boost (a second pair that drives the first-stage output only beyond a dead zone of about 0.1 V) brought both toggles under 1.4 us at every corner.

A plain NMOS mirror in the first stage then left 15.5 mV of offset, because these devices gain 25% to 34% of current from 0.2 V to 0.7 V of drain voltage even at 2 um to 4 um length. A cascode mirror fixed it. Wide mirror devices were out of saturation at ff and 85 C (-7 mV of offset), and leakage of the boost devices at ff and 85 C gave up to -17 mV. Narrow long devices, a hold-down device and a 16:10 threshold ratio brought the offset to +1.4 mV.
