fs at 0.5 V and 70 C
====================

The crossings run found that at process fs, 0.5 V and 70 C the channel lost its gain. These notes
give the cause, the attempts and the fix. Every figure is from a channel with the OTA extracted
from the layout of the attempt (``make extracted``) and the bias, analog ground, feedback networks
and servo from their schematics. Figures at fs_hot come from ``signoff sim crossings/crossings.toml
gain ac aol headroom power loop --corner fs_hot --samples 0 -j 2``, figures at the three corners
from ``signoff sim signoff/channel.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 2``, and
mismatch figures from the same command with ``--corner tt --samples 30``. Node voltages and device
currents come from scratch copies of the headroom deck with ``op`` and ``show m``, run directly in
ngspice, and none of them is kept.

Cause
-----

The kit's fs corner moves the lvt PMOS further than its ff corner does: vth0 by +0.155 V and u0 by
+10 %, against +0.09 V and +7 % at ff. The lvt NMOS is slow there (+0.027 V, -5 %). At fs and 70 C
the lvt PMOS is therefore the fastest of any corner we run, and every PMOS diode biased at the low
density that ss_cold needs falls under 4 UT (118 mV). In the operating point of the first OTA:

.. list-table::
   :header-rows: 1

   * - diode
     - role
     - source-drain voltage at fs_hot
     - at ff_hot
   * - XMB2
     - VBP
     - 62 mV
     - 104 mV
   * - XMPA1, XMPB1
     - PMOS input pairs
     - 15 mV
     - 40 mV
   * - XMSR
     - steering replica
     - 15 mV
     - 36 mV
   * - XMYR
     - output mirror replica
     - 16 mV
     - 36 mV
   * - XMC3
     - common-mode mirror
     - 10 mV
     - 55 mV

The one that matters is XMC3. XMC4 carried 10.5 nA against 2.7 nA in XMC3, so the common-mode loop
settled with XA at 168 mV and XB at 238 mV against R at 266 mV. MN5 fell to 18 nA and MN6 to 173 nA
(power testbench), the trims sank 0.9 uA each, and the open-loop gain was 40.3 dB. XMYR under 1 UT
put VBY so low that Y rose to 0.50 V and MP7 kept 4 mV. The VBP sources ran 23 % above their ratio
(XMB6 126 nA against 102 nA in XMB2), which costs little on its own.

Two scratch copies with behavioural sources showed this. Holding the drain of XMB2 at 0.25 V by an
ideal loop, so that every VBP source kept its ratio, made fs_hot worse (OUT at 0.49 V, MN5 at
0.5 nA). Doing the same to XMC3 alone brought XA and XB to 267 and 269 mV, MN5 and MN6 to 428 and
444 nA and Y to 0.345 V. So the fix belongs in the OTA and not in ``mbf_bias``.

A PMOS diode cannot hold 4 UT at both ends. At one density the source-gate voltage of an lvt diode
with its body on its gate spans about 270 mV from ss_cold to fs_hot (295 mV to 25 mV at 8 nA on
W/L = 10, in a scratch deck of the diode alone), while the window is 356 mV at ss_cold (0.45 V less
4 UT for the device under it) down to 118 mV at fs_hot, only 238 mV. A plain pfet_01v8 spreads
about 150 mV but needs 0.61 V at ss_cold. We therefore run XMC3 as dense as ss_cold allows, accept
about 2 UT for it at fs_hot, and size MP7 so that its own source-drain voltage, not its replica's,
keeps 4 UT there.

Attempt 1
---------

XMC3 and XMC4 went from W = 20, L = 2 to W = 2, L = 2, and XMYR from W = 40 to 60, so MP7 is five
times XMYR instead of 7.5 and Y sits lower at every corner.

- fs_hot: midband gain 39.74 dB, upper edge 35.7 kHz, lower edge 0.65 Hz, open-loop gain 56.44 dB,
  common-mode margin 52.3 degrees, MN5 and MN6 316 and 335 nA, MP7 headroom 6.9 mV.
- tt, ss_cold, ff_hot: midband gain 40.33, 39.84, 40.38 dB, open-loop gain 60.68, 57.58, 60.06 dB,
  common-mode margin 106.9, 111.7, 62.8 degrees.
- 30 samples: MN5 from 220.6 to 401.3 nA, servo output up to 55.8 mV, CMRR at least 64.6 dB.

Every row was met, but not kept. The smallest MN5 of the samples fell from 258 to 221 nA against
the 200 nA row, the common-mode margin at fs_hot was 2.3 degrees from its row, and the tables put
XMC3 at 0.361 V at 11 nA at ss and 0 C, above the 0.356 V budget of ``mbf.size``.

Attempt 2
---------

XMC3 and XMC4 at W = 4, L = 4, the same density as attempt 1 on four times the area.

- fs_hot: midband gain 39.74 dB, upper edge 38.5 kHz, open-loop gain 56.45 dB, MN5 and MN6 348 and
  365 nA, MP7 headroom 20.3 mV, and a common-mode margin of 45.4 degrees, which misses its row.
- tt, ss_cold, ff_hot: common-mode margin 106.0, 111.0, 59.5 degrees. 30 samples: MN5 from 260.8 to
  386.5 nA.

The larger gates load P, and at fs_hot the trims sink 0.8 uA, so the loop crosses near 80 kHz. Its
loop gain is flat between the zero of XRCM and XCCM (16 kHz) and the pole that XRCM makes with the
gates of the trims, which falls close to the crossover with 1 MOhm.

Attempt 3
---------

XRCM went from L = 175 um to 70 um (0.4 MOhm), which lowers the flat part of the loop gain and moves
that pole up. With XMC3 and XMC4 at W = 4, L = 4 the common-mode margin was 70.9 degrees at fs_hot
and 92.1, 95.0, 79.9 degrees at tt, ss_cold, ff_hot. The tables still put XMC3 at 0.365 V at ss and
0 C, so it was widened:

- W = 6, L = 4 (0.351 V in the tables) met every row at fs_hot, but the aol testbench at ss_cold
  gave no value. Its operating point failed gmin and source stepping and fell back to a transient
  one, and the post found no crossover.
- W = 8, L = 4 (0.340 V) converges at every corner and is kept.

Result
------

With XMC3 and XMC4 at W = 8, L = 4, XMYR at W = 60 and XRCM at 70 um, every row is met at fs_hot:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - midband gain
     - 33.97 dB
     - 39.74 dB
   * - upper band edge
     - 12.8 kHz
     - 36.6 kHz
   * - lower band edge
     - 2.68 Hz
     - 0.65 Hz
   * - OTA open-loop gain
     - 40.29 dB
     - 56.45 dB
   * - common-mode loop phase margin
     - not run
     - 73.1 deg
   * - MN5 and MN6
     - 18, 173 nA
     - 322, 341 nA
   * - MP7 headroom above 4 UT
     - -114.4 mV
     - 9.8 mV
   * - current-source headroom above 4 UT
     - 46.0 mV
     - 51.6 mV

XMC3 now sits at 58 mV at fs_hot and XMC1 keeps 29 mV above 4 UT at ss_cold. The VBP diode still
sits at 62 mV at fs_hot, so the VBP sources run about 23 % over their ratio there. The open-loop
gain (0.45 dB above its row) and the MP7 headroom are the tightest figures at fs_hot. Y now sits at
0.18 V at tt instead of near VCM. The whole ``signoff run signoff/channel.toml -j 2`` meets every
row at tt, ss_cold, ff_hot and over the 30 samples, and ``signoff run signoff/ota.toml -j 2`` passes
DRC, LVS and extraction.

Scratch operating points without signoff's init
-----------------------------------------------

A scratch copy of the headroom deck run directly in ngspice gave VBY at 94 mV at ss_cold, where the
testbench run by signoff gave 102 mV. signoff writes a ``.spiceinit`` with ``set ngbehavior=hsa``
for the kit, and without it ngspice reads the kit's models differently. The scratch decks now run
with the same init lines.
