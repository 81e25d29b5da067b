Crossings
=========

The crossings are the corners that the specification's ranges allow beyond the three sign-off
corners. Each block's shortest testbench runs once at each of them, outside CI, with

::

    make crossings

which builds and extracts the OTA, then runs ``signoff sim crossings/crossings.toml`` for the
gain, aol, ac, loop, power and headroom testbenches at the five crossings, and the cmrr
testbench at tt with the inverting side's input junction areas scaled by 1.02
(``python3 -m mbf.crossings`` writes that copy of the merged extraction, and ``-D merged=`` points
the run at it). ``crossings/crossings.toml`` includes ``signoff/channel.toml`` and adds the
corners, so it is not one of the configurations that CI runs. signoff labels every row "on the
schematic", because four of the five blocks have no layout.

Run
---

Every figure of this note comes from one ``make crossings`` on the tree of commit 2c75b78, whose
circuits and layout are those of b95e739 (the OTA resized for fs at 70 C), with the OTA extracted
from its layout and the other blocks from their schematics. Its run folders were not kept. From
2c75b78 to c3c90cf the circuits and the layout changed only in comments of ``mbf_bias``, and the
crossing testbenches and their posts gained only the power testbench's split by block. The
crossings were not run on c3c90cf.

Corners
-------

.. list-table::
   :header-rows: 1

   * - name
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold_lowrc
     - ss
     - 0.45 V
     - 0 C
     - low
   * - ff_hot_lowv
     - ff
     - 0.45 V
     - 70 C
     - low
   * - sf
     - sf
     - 0.5 V
     - 27 C
     - typical
   * - fs
     - fs
     - 0.5 V
     - 27 C
     - typical
   * - fs_hot
     - fs
     - 0.5 V
     - 70 C
     - typical

The fs_hot corner was first found through the temperature rows below, and is kept as a crossing of
its own because the kit's fs corner moves the lvt PMOS threshold further than ff does.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_cold_lowrc
     - ff_hot_lowv
     - sf
     - fs
     - fs_hot
   * - midband gain (dB)
     - 39 to 41
     - 39.97
     - 40.00
     - 40.38
     - 40.22
     - 39.74
   * - output offset (mV)
     - at most 20
     - 3.4
     - 4.9
     - 11.1
     - 2.7
     - 6.6
   * - OTA open-loop gain (dB)
     - at least 56
     - 57.68
     - 57.61
     - 60.97
     - 59.82
     - 56.45
   * - upper band edge (kHz)
     - at least 10
     - 41.8
     - 45.7
     - 49.3
     - 45.5
     - 36.6
   * - lower band edge (Hz)
     - at most 5
     - 0.039
     - 0.67
     - 0.10
     - 0.069
     - 0.65
   * - main loop phase margin (deg)
     - at least 50
     - 79.6
     - 79.4
     - 67.3
     - 74.4
     - 87.2
   * - servo loop phase margin (deg)
     - at least 50
     - 88.0
     - 70.1
     - 72.5
     - 68.6
     - 71.8
   * - common-mode loop phase margin (deg)
     - at least 50
     - 89.0
     - 86.4
     - 91.2
     - 92.5
     - 73.1
   * - MN5 and MN6 (nA)
     - 200 to 500
     - 324, 315
     - 330, 328
     - 324, 318
     - 331, 327
     - 322, 341
   * - supply power (uW)
     - at tt only
     - 1.90
     - 2.41
     - 2.25
     - 2.49
     - 3.49
   * - current-source headroom above 4 UT (mV)
     - at least 0
     - 8.3
     - 96.0
     - 58.5
     - 80.9
     - 51.6
   * - MP7 headroom above 4 UT (mV)
     - at least 0
     - 214.1
     - 117.4
     - 221.4
     - 186.6
     - 9.8

With the inverting side's input junction areas scaled by 1.02 at tt, the CMRR at 50 Hz is 83.9 dB
(97.0 dB without the scaling), and the differential gain 40.34 dB.

Every block works at every crossing, and every figure meets its row. The tightest are at fs_hot:
the open-loop gain (0.45 dB above its row) and the MP7 headroom (9.8 mV).

Temperature rows at the crossings
---------------------------------

The project's temperature rows (``midband_gain_temperature``, ``lower_band_edge_temperature``) and
the 70 C stretch row also run at each crossing's process with 0 C and 70 C, because the run gives
its corners to every row. All of them meet their rows. The lowest midband gain is 39.74 dB (fs at
70 C) and the highest lower band edge at 70 C is 0.67 Hz (ff at 0.45 V).

Before the common-mode mirror and the output replica were resized, fs at 0.5 V and 70 C gave a
midband gain of 33.97 dB, an upper band edge of 12.8 kHz and a lower band edge of 2.68 Hz. The PMOS
diodes of the OTA fell under 1 UT there: the common-mode mirror diode XMC3 to 10 mV, so XMC4 ran
at four times its ratio, the common-mode loop held XA and XB 30 to 100 mV below R, and MN5 fell to
18 nA. The design notes give the cause and the attempts.
