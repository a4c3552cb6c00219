Class-AB quiescent current
==========================

With replicas at one tenth of the output devices and 2.5 uA in each stack, the output stage
was meant to idle at 25 uA. The open-loop operating point at tt with out at 0.9 V gave 48 uA
instead, and 99 uA for the whole op-amp.

Cause: at L = 0.35 um the lvt devices have a strong drain-induced barrier lowering. The
diode-connected replicas sit at Vds = Vgs (0.56 V for the NMOS, 0.37 V for the PMOS), while the
output devices see about 0.9 V, so at equal gate-source voltage the output devices carry about
twice the current density. A second error came from halving the floating pair's current
without halving its width, which moved both output gates further on.

Fix: the output devices are five times their replicas (nfet 10 um, pfet 20 um), and the
floating pair is half the width of its replicas at half their current. The output stage now
idles at 24 uA at tt with out at 0.9 V. The quiescent current still moves with the output
voltage (about 10 % from 0.5 V to 1.33 V), since the replicas cannot follow the output's drain
voltage.
