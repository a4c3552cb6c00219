Op-amp open-loop gain
=====================

The budget asks for at least 70 dB of open-loop gain over out 0.45 to 1.4 V. The first cut
gives 64 dB at tt (62 to 67 dB over tt, ss_cold and ss_hot, 57 to 58 dB at ff_hot), from an AC
run of the op-amp alone with out held at 0.5, 0.9 and 1.33 V by a DC-only path. This is not yet
mended.

Cause: the first stage gives about 37 dB. Its gain is set by the lvt input pair, whose
gm/gds is about 140 at L = 2 um, and by the mirror and the class-AB bias sources on the same
node. The second stage gives about 29 dB, since both output devices are at L = 0.35 um (the
PMOS has gm/gds near 15).

No fix yet: a cascoded first stage does not fit under the output NMOS gate (about 0.57 V),
and longer output devices would leave the translinear loop's design. The shortfall reaches the
specification only through the modulator's in-band error, which the model will take from the
measured gain curve. The locked rows are met at every corner without it.

The re-size for flicker noise (see the note on op-amp 1 flicker noise) left the gain about where
it was: 65.6 dB at tt, 64 to 68 dB over tt, ss_cold and ss_hot, and 57.6 to 58.9 dB at ff_hot,
from a scratch AC run of ota1_noise's circuit with out at 0.5, 0.9 and 1.33 V (commit 1a44535,
schematic). The longer mirror and sinks raise the first stage's output resistance a little;
the output stage is unchanged.
