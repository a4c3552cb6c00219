Common-mode loop margin of the differential op-amp
==================================================

The first cut of otafd set each side's first-stage load from four units of the CMFB diode,
lvt NMOS at W = 2 um and L = 4 um, with a fifth such unit as the diode. The common-mode loop of
integrator 1 then gave a phase margin of 59.2 degrees at tt (crossover 4.5 MHz), against at
least 55 at every corner, while the differential loop had 96 degrees.

Cause
-----

The CMFB diode drives the gates of all eight load devices and its own, about 72 um2 of gate
at 2.5 uA. That node made a pole near 10 MHz, only twice the common-mode crossover, on top of
the Miller pole that the common-mode loop shares with the differential loop.

Fix
---

The load units and the diode are W = 1 um, L = 2 um, a quarter of the gate area at the same
current ratio. The chopper takes the loads' flicker noise of op-amp 1 to fs/2, and that of
op-amp 2 is shaped by integrator 1, so the shorter loads cost no in-band noise. The common-mode
margin became 77.3 degrees at tt (4.8 MHz), and 79.9, 78.4 and 74.5 degrees at ss_cold, ss_hot
and ff_hot. The later change of the error pair's tail (see the note on CMFB wake) raised them
a little more.

Both tt figures come from fd_cmfb_loop on the schematic, the first from a copy of its deck
with the old load sizes, the others from `signoff sim signoff/abbdsm_fd.toml fd_cmfb_loop` at
commit 82ef2e5.

CMFB error-pair headroom
------------------------

The error pair's loads were first normal-Vt PMOS diodes at W = L = 2 um. An operating point of
the op-amp alone at tt put them at a source-gate voltage of 1.25 V for 2.5 uA, leaving the
error pair's drains at 0.55 V with a 1.8 V supply, and less at 1.62 V (not simulated). They are now lvt at
W = 4 um, L = 2 um, and the drains sit at 1.13 V at tt.
