Op-amp input pair threshold
===========================

The first choice for the op-amp input pair was the normal-Vt ``pfet_01v8``. A characterisation
run of diode-connected devices at 10 uA (W = 40 um, L = 2.5 um) gave a source-gate voltage of
1.16 V at tt and 1.26 V at ss, 1.62 V, -40 C. With the inputs at vgnd = 0.5 V the common source
would then sit at 1.76 V, above the 1.62 V supply, and the tail source would have no headroom at
all.

Cause: the normal-Vt PMOS threshold in sky130A is close to 1 V, so a 0.5 V input common mode
does not leave room for a PMOS pair at the low supply.

Fix: the pair is ``pfet_01v8_lvt`` (0.86 V at ss_cold in the same run) with its well tied to the
common source, which removes the body effect. The tail keeps about 0.35 V at ss_cold. The lvt
pair gives a lower output resistance, which is one of the reasons for the gain shortfall in
the note on op-amp gain.
