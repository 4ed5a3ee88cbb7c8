Shorts in the first periphery layouts
=====================================

Three of the first periphery layouts passed Magic's DRC and failed LVS:

- In the sense timer, the drain metal of a generated pfet covers its whole diffusion, so pfets drawn up under the VDD rail shorted their drains to it. The pfets now end at least 0.14 um below the rail.
- In the sense timer, the input wiring of the second delay stage merged with the gate contact of the first, which shorted delay1 to PHI2. The contact was moved.
- In the clock generator, the VDD rail at 20.3 um fed the delay chains' pfets and their well but was joined to nothing else. A metal2 strap now joins the two VDD rails, and another the two VSS rails.

In the wordline driver a butted N-tap passed Magic's default rules and failed the full rules (nsd.5a/b, diff/tap.11) and the kit's KLayout deck (psdm.1). It was replaced by a 0.28 um tall N-tap on the upper edge. Contact columns 0.36 um apart failed mcon.2 in the full rules only and are now 0.38 um apart.
