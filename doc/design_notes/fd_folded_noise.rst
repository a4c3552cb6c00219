Folded noise of the differential op-amp 1
=========================================

The end of p2 samples integrator 1's summing nodes, and their noise from half the clock rate
up folds into the band. The fd_model bench takes that noise from fd_model_fold (integ1fd frozen
in p2, .noise of v(sum1p, sum1n) from 500 kHz to 1 GHz) as sigma_fold. With the first otafd,
sigma_fold was 285.9 uV a sample at tt, about 18 uV in band against 8 uV of kT/C, and fd_sndr
was 86.06 dB at tt, against at least 88 dB. All figures here are from the schematic.

Cause
-----

The summing nodes' noise density was flat at about 27 nV/rtHz from 1 MHz to 50 MHz, while a
test source at the pair's gate reached the summing nodes 3 dB down at about 6 MHz (an AC run of
a copy of fd_model_fold). Most of the power lay above that crossover, and came from the
devices that drive the class-AB gates, not from the input pair. Each side's pmos output
gate (gatepp, gatepn) is tied to the Miller-compensated nmos gate only through the floating
control pair. Above the crossover it follows the floating pair's source alone, so the current
noise of the bias sources, the replica stacks' sinks and the floating pair itself moves the pmos
output devices and reaches the output unattenuated.

The shares below are the device listing (`print all`) of fd_model_fold at tt, grouped, as
shares of the folded noise power.

.. list-table::
   :header-rows: 1

   * - Group
     - First otafd
     - Gates bypassed
     - Final
   * - class-AB bias sources and sinks (xmrefpp/pn, xmtopa/b, xmrefnp/nn, xmbota/b)
     - 40.8 %
     - 13.4 %
     - 17.0 %
   * - floating control pairs
     - 15.3 %
     - 2.0 %
     - 4.6 %
   * - replica stacks
     - 12.6 %
     - 1.7 %
     - 4.0 %
   * - nulling resistors
     - 8.1 %
     - 24.6 %
     - 20.7 %
   * - output devices
     - 7.3 %
     - 16.5 %
     - 21.2 %
   * - first-stage loads
     - 6.4 %
     - 17.6 %
     - 10.0 %
   * - input pair and input chopper
     - 6.1 %
     - 16.2 %
     - 13.1 %
   * - integ1fd's p2 switches and the reference resistors
     - 3.1 %
     - 7.6 %
     - 9.2 %
   * - sigma_fold at tt
     - 285.9 uV
     - 179.5 uV
     - 148.8 uV

Fix
---

Three changes to otafd, in this order:

1. Two MIM units (0.5 pF) from gatepp to gatenp, and two from gatepn to gatenn, hold each side's
   pmos gate to its nmos gate above the crossover. sigma_fold fell to 179.5 uV at tt.
2. The nulling resistors were halved (res_high_po, W = 0.7 um, L = 3.5 um), since their noise
   then led. sigma_fold fell to 158.9 uV at tt and 175.5 uV at ss_hot, and fd_sndr was 88.62,
   88.10 and 88.25 dB at tt, ss_hot and ff_hot, too close to the limit.
3. The Miller capacitors went from 30 by 30 um to 40 by 40 um, which lowers the crossover and
   with it the first stage's share.

The larger Miller capacitors slow op-amp 2's start after a wake. fd_wake_y2_p at tt (at most
5 mV) was 8.52 mV with the first otafd and after step 2, and is 13.08 mV with the final otafd.
A copy of the final otafd with Miller capacitors of 35 by 35 um gave 6.90 mV there, 246.8 ns
of settling at ss_hot, and fd_sndr of 88.74, 88.78 and 88.09 dB at tt, ss_hot and ff_hot
(ss_cold not run). The three seeds of fd_model
spread by 2.4 dB at ff_hot in that run (88.09, 90.47 and 89.51 dB), so 35 um leaves too little
margin.

One MIM unit on each of the replica stacks' nodes (vbpp, vbpn, vbnp, vbnn) cut sigma_fold by
1.4 % more at tt once the gates were bypassed. Such capacitors would also slow the wake of those
nodes, so they were left out. Resistors of a third or a quarter of the first value, in place of
step 2, gave about 1 % at ss_hot.

Results
-------

The changed otafd, from `signoff sim signoff/abbdsm_fd.toml BENCH --corner CORNER` on the
schematic, on the cell of commit 475fffc with the three changes above and before the wake
changes of the design note on the output common mode at the first sample after reset:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - fd_sndr (dB, worst of three seeds)
     - 88.95
     - 89.61
     - 89.24
     - 89.00
   * - sigma_fold (uV a sample)
     - 148.8
     - 127.8
     - 165.6
     - 170.3
   * - fd_settle_int1 (ns)
     - 265.8
     - 283.1
     - 318.3
     - 256.7
   * - fd_pm_int1 (deg)
     - 88.6
     - 86.0
     - 86.8
     - 89.1
   * - fd_pm_int2 (deg)
     - 87.2
     - 83.8
     - 85.5
     - 89.0
   * - fd_pm_cmfb (deg)
     - 81.6
     - 82.4
     - 82.3
     - 80.5

The changes are capacitors and resistors, and op-amp 1 draws 99.2 uA and op-amp 2 56.3 uA at
tt (fd_int1_loop, fd_int2_loop). Before the change, fd_model at tt (commit
475fffc) gave fd_sndr 86.06 dB with sigma_fold 285.9 uV.

Noise that the fold counts twice
--------------------------------

fd_model_fold also lists the thermal noise of integ1fd's p2 switches (xsrpp, xsrpn, xssum of
each side) and of the bench's reference resistors. sigma_ktc holds the kT/C of p2 already.
That part is 45.2 uV of the final 148.8 uV at tt (9.2 % of the power), and 50.4 uV of the
first 285.9 uV (3.1 %). Counting only otafd's devices would give 141.8 uV at tt. The model
still counts it in both terms, which errs on the safe side by 0.4 dB of sigma_fold at tt.

Op-amp 2
--------

otafd also serves op-amp 2, and with the 40 um Miller capacitors its wake slowed: in a
whole-configuration run of commit f57d53d, with the wake changes and these three, y2 was 123 mV from vcm at the
end of the first p1 at ss_cold and 17.5 mV at ss_hot (rows fd_wake_y2_*, at most 5 mV). Op-amp
2's noise is shaped by the loop, so integ2fd now places otafd with cc = 30, the former 30 um
capacitors, and keeps the halved nulling resistors and the gate bypass. With that, y2 read
0.52 mV at tt, 3.81 mV at ss_cold, 1.93 mV at ss_hot and 5.48 mV at ff_hot, fd_pm_int2 stayed at
80.0 deg or more, and fd_sndr was 88.42 dB at ff_hot (CI run of commit 206d0a3).
