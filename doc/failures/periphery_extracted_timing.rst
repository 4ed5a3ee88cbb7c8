Late sense enable on the drawn periphery
========================================

With the clock generator and the sense timer drawn and extracted, the whole-macro read at ss took 2.50 ns against 2.03 ns on their schematics, and the split at sense enable grew from 414 mV to 1,210 mV. The clock generator's cross-coupled lines carry 5 to 7 fF of wiring each (phi1_raw, phi2_raw, phi1_delayed, phi2_delayed, clkd, phi1b), which slowed its small delay-chain inverters and NOR gates, so PCHB rose 0.10 ns later and the wordline 0.29 ns later. The sense timer's delay chain, drawn at L = 0.2 um, put SAE 0.16 ns further behind the wordline.

The gap from precharge off to the wordline is now set by two delay stages on the phi1 side instead of four, because the wiring of the first two gives the gap that four gave on the schematic. The clkb pull-down, the clkd pull-down of the phi1 NOR and the first PHI2 buffer stage were widened to drive their drawn wiring, and the sense timer's two delay stages went back to L = 0.15 um with wider devices. A first version of that chain had its second-stage pfet at standard threshold and L = 0.15 um, which raised the standby current at ff from 0.109 uA to 0.248 uA. That pfet is off while CLK is low, so it is now ``pfet_01v8_hvt``, which gave 0.133 uA.

After the changes, the access at ss is 2.174 ns and the split at sense enable 684 to 965 mV at the five corners, and the gap from precharge off to the wordline is at least 0.186 ns (ff). These figures come from reads at the five corners on the final sources before they were committed. The figures of the CI run are in the README.
