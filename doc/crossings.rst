Crossings
=========

The crossings are the corners that the specification's ranges allow beyond the three sign-off
corners. Each block's shortest testbench runs once at each of them, outside CI, with

::

    make crossings

which builds and extracts the OTA, then runs ``signoff sim crossings/crossings.toml`` for the
gain, aol, ac, loop, power, headroom, recovery and settle testbenches at the five crossings, and the
cmrr testbench at tt with the inverting side's input junction areas scaled by 1.02
(``python3 -m mbf.crossings`` writes that copy of the merged extraction, and ``-D merged=`` points
the run at it). ``crossings/crossings.toml`` includes ``signoff/channel.toml`` and adds the
corners, so it is not one of the configurations that CI runs. signoff labels every row "on the
schematic", because the other blocks have no layout. ``make crossings`` ends in an error while any
row is missed at a crossing, as it is now.

Run
---

Every figure of this note comes from one ``make crossings`` on commit c583c10, with the OTA
extracted from its layout and the other blocks from their schematics. Its run folders lie in
``build/crossings``, which is not committed.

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
     - 40.04
     - 40.02
     - 40.42
     - 40.26
     - 39.71
   * - output offset (mV)
     - at most 20
     - 3.1
     - 4.6
     - 10.9
     - 3.0
     - 6.3
   * - OTA open-loop gain (dB)
     - at least 56
     - 58.05
     - 57.63
     - 61.28
     - 59.96
     - 56.09
   * - upper band edge (kHz)
     - at least 10
     - 39.8
     - 41.8
     - 46.1
     - 41.8
     - 31.4
   * - lower band edge (Hz)
     - at most 5
     - 0.028
     - 1.06
     - 0.089
     - 0.054
     - 0.87
   * - main loop phase margin (deg)
     - at least 50
     - 77.3
     - 78.4
     - 65.1
     - 72.8
     - 88.1
   * - servo loop phase margin (deg)
     - at least 50
     - 86.6
     - 71.3
     - 68.3
     - 65.8
     - 72.9
   * - common-mode loop phase margin (deg)
     - at least 50
     - 88.8
     - 83.3
     - 89.9
     - 90.7
     - 64.8
   * - MN5 and MN6 (nA)
     - 200 to 500
     - 320, 312
     - 331, 329
     - 321, 315
     - 331, 327
     - 326, 344
   * - supply power (uW)
     - at tt only
     - 1.90
     - 2.49
     - 2.25
     - 2.54
     - 3.88
   * - worst device margin above 4 UT (mV)
     - at least 0
     - -56.6 (XMS0)
     - -84.3 (XMYR)
     - -72.6 (XMS1)
     - -55.0 (XMYR)
     - -107.5 (XMYR)
   * - MP7 headroom above 4 UT (mV)
     - at least 0
     - 212.6
     - 117.6
     - 220.1
     - 186.4
     - 11.2
   * - PMOS-pair mirror ratio
     - 0.8 to 1.25
     - 0.87
     - 1.68
     - 0.95
     - 1.33
     - 3.51
   * - recovery from a 20 mV step (ms)
     - at most 1000
     - 159
     - 119
     - 240
     - 181
     - 119
   * - recovery after FS falls (ms)
     - at most 10
     - 158
     - 118
     - 239
     - 179
     - 118
   * - detector pulse (ms)
     - no row
     - 158.2
     - 118.1
     - 238.3
     - 180.4
     - 118.3

With the inverting side's input junction areas scaled by 1.02 at tt, the CMRR at 50 Hz is 74.5 dB,
and the differential gain 40.36 dB.

Every block works at every crossing. The rows that the sign-off corners miss are missed here too:
the worst device margin at every crossing, the PMOS-pair mirror ratio at ff_hot_lowv, fs and
fs_hot, and the fast-settle recovery at every crossing, for the reasons that the design notes give
(Device regions and servo range, Recovery and fast settle). Every other figure meets its row. The
tightest are at fs_hot: the open-loop gain (0.09 dB above its row) and the MP7 headroom (11.2 mV).
The detector's pulse is shortest at ff_hot_lowv and fs_hot and longest at sf, and the natural
recovery follows it.

Temperature rows at the crossings
---------------------------------

The project's temperature rows (``midband_gain_temperature``, ``lower_band_edge_temperature``) and
the 70 C stretch row also run at each crossing's process with 0 C and 70 C, because the run gives
its corners to every row. The temperature rows are met. The lowest midband gain is 39.71 dB (fs at
70 C) and the highest lower band edge at 70 C is 1.06 Hz (ff at 0.45 V), which misses the 1 Hz
stretch row.

Before the common-mode mirror and the output replica were resized, fs at 0.5 V and 70 C gave a
midband gain of 33.97 dB, an upper band edge of 12.8 kHz and a lower band edge of 2.68 Hz. The PMOS
diodes of the OTA fell under 1 UT there: the common-mode mirror diode XMC3 to 10 mV, so XMC4 ran
at four times its ratio, the common-mode loop held XA and XB 30 to 100 mV below R, and MN5 fell to
18 nA. The design notes give the cause and the attempts.
