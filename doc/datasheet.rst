morebodyfrontend datasheet
==========================

morebodyfrontend is one capacitively coupled recording channel for an implantable neural sensing
chip in SKY130. It runs from a single 0.5 V supply, amplifies the difference of two electrodes by
40 dB from below 5 Hz to above 10 kHz, and draws 2.3 uW. The core is a dual-path body-driven OTA.
The bodies of its NMOS and PMOS input pairs both take the input, a body-driven PMOS mirror converts
to a single output and a gate-driven class-AB stage drives OUT, with the dominant pole at the
output and no Miller capacitor. A servo integrator holds OUT on the analog ground through a
steering device in the OTA and sets the lower band edge.

Block diagram
-------------

::

                +-[mbf_feedback]- INNN -+
     ELEC  -----+                       |    +-----------+
                +-[mbf_feedback]- INNP -+----+           +--+-- OUT -- 1 pF
                +-[mbf_feedback]- INPN -+    |  mbf_ota  |  |
     ELREF -----+                       |    |           |<-+-- VS <-[mbf_servo]<- OUT, VCM
                +-[mbf_feedback]- INPP -+    +-----+-----+  |
                                                   | VBN VBP VB4 R
     VDD -[mbf_vcm]- VNB VCM VPB            IREF -[mbf_bias]

Each electrode drives two feedback networks, one into the NMOS bodies (referred to VNB) and one into
the PMOS bodies (referred to VPB). A network holds Cin (390 MIM units of 5.5 um), Cf (3 units) and a
pfet_01v8 pseudo-resistor. The inverting networks return OUT through Cf and the non-inverting ones
return VCM, so in band OUT - VCM = -(Cin/Cf)(V(ELEC) - V(ELREF)) with Cin/Cf = 130.
doc/architecture.rst describes the blocks and doc/layout.rst the drawn OTA.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 0.45 to 0.55 V
   * - ELEC, ELREF
     - input
     - recording and reference electrodes, AC coupled through Cin
   * - IREF
     - input
     - 100 nA reference current, sunk from VDD
   * - OUT
     - output
     - amplified signal about VCM, for a 1 pF load
   * - VCM
     - output
     - analog ground at VDD/2, the reference of OUT

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 0.45 to 0.55 V
   * - temperature
     - 0 to 70 C
   * - load on OUT
     - 1 pF
   * - reference current
     - 100 nA into IREF
   * - electrode, in every testbench
     - 10 kOhm in series with 500 pF parallel to 50 MOhm
   * - input
     - 1 mVpp differential in band

Sign-off corners
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 0.5 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 0.45 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 0.55 V
     - 70 C
     - low

The mismatch run is 30 fixed-seed samples at tt.

Results
-------

Every figure of the transistors below comes from one whole run of ``signoff run
signoff/channel.toml``, in which the OTA is its layout extracted by Magic with parallel fingers
merged (``make extracted``) and the other blocks are their schematics with estimated wire and well
loads. Those figures are marked "extracted". The run's own table labels every row "on the
schematic", although its netlist holds the extracted OTA (a tool item in signoff/pending). Figures
marked "model" come from the model bench of the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - source
     - tt
     - ss_cold
     - ff_hot
     - 30 samples
   * - midband gain, 1 kHz, 1 mVpp
     - 39 to 41 dB
     - extracted
     - 40.33 dB
     - 39.85 dB
     - 40.37 dB
     -
   * - upper band edge
     - at least 10 kHz
     - extracted
     - 48.3 kHz
     - 37.7 kHz
     - 50.2 kHz
     -
   * - lower band edge
     - at most 5 Hz
     - extracted
     - 0.073 Hz
     - 0.031 Hz
     - 0.79 Hz
     -
   * - CMRR at 50 Hz
     - at least 40 dB
     - extracted
     - 97.0 dB
     - 95.5 dB
     - 91.4 dB
     - 64.3 dB
   * - input noise, 10 Hz to 10 kHz
     - at most 25 uVrms at tt
     - extracted
     - 16.0 uVrms
     -
     -
     -
   * - main loop phase margin
     - at least 50 deg
     - extracted
     - 69.6 deg
     - 79.4 deg
     - 72.5 deg
     -
   * - servo loop phase margin
     - at least 50 deg
     - extracted
     - 68.5 deg
     - 88.0 deg
     - 69.5 deg
     -
   * - common-mode loop phase margin
     - at least 50 deg
     - extracted
     - 91.8 deg
     - 94.8 deg
     - 79.2 deg
     -
   * - supply power
     - at most 5 uW at tt
     - extracted
     - 2.33 uW
     -
     -
     -
   * - OTA open-loop gain
     - at least 56 dB
     - extracted
     - 60.7 dB
     - 57.7 dB
     - 60.0 dB
     -
   * - neural record residual
     - at most 5 % at tt, 10 %
     - extracted
     - 1.28 %
     - 1.60 %
     - 2.15 %
     -
   * - gain 0.4 s after power-up
     - 39 to 41 dB
     - extracted
     - 40.30 dB
     - 39.92 dB
     - 40.39 dB
     -
   * - output offset, OUT against VCM
     - at most 20 mV
     - extracted
     - 0.08 mV
     - 3.4 mV
     - 5.8 mV
     -
   * - servo output VS against VCM
     - at most 60 mV
     - extracted
     - 1.3 mV
     - 1.5 mV
     - 0.10 mV
     - 55.2 mV
   * - MN5 and MN6 currents
     - 200 to 500 nA
     - extracted
     - 328, 321 nA
     - 324, 315 nA
     - 334, 335 nA
     - 264 to 379 nA
   * - model's upper band edge against the transistors
     - at most 10 %
     - model
     - 2.8 %
     - 0.3 %
     - 0.6 %
     -

The noise figure is the ``.noise`` figure of the transistors plus an upper estimate of the input
junctions' shot noise (2qI of each input node referred through Cin), because BSIM4 in ngspice has
no junction shot noise. The neural record is a 0.3 s synthetic record of LFP and spikes, and the
residual is what is left in the 10 Hz to 5 kHz band after the best gain and delay are removed.

Both stretch rows are met. CMRR over the 30 samples is at least 64.3 dB (50 dB asked), and the lower
band edge at 70 C is 0.39 Hz on tt devices, 0.28 Hz on ss devices and 0.79 Hz at ff_hot (1 Hz
asked). The run also holds the midband gain (40.31 and 40.24 dB) and the lower band edge (0.066 and
0.39 Hz) on tt devices at 0 C and 70 C, the headroom of every OTA and bias current source above
4 UT (8.3 mV at worst, at ss_cold) and that of the output mirror diode MP7 (140 mV at worst).

The drawn OTA alone passes ``signoff run signoff/ota.toml``: DRC in KLayout and Magic, LVS in
netgen, extraction, and an open-loop gain of 60.68, 57.66 and 60.05 dB at tt, ss_cold and ff_hot.

Model
-----

``mbf/model.py`` gives the channel as the equations of its design. The model bench of the channel
run (``python3 -m mbf.model_bench``) simulates the blocks at the corner of the call, takes the
model's parameters from them and writes them to ``parameters.json``. The blocks are the feedback
network (Cin, Cf and the pseudo-resistor's conductance), the OTA input nodes (capacitance from the
cin testbench and junction conductance from the operating point), the OTA open loop with the
channel's loads (A0 and two poles, the common-mode gain, the gain from VS to OUT and the noise
density), the servo alone (its integrator time constant) and the testbench electrode. The bench
then simulates the transistor channel's AC response at the same corner and compares.

.. list-table::
   :header-rows: 1

   * - figure
     - source
     - tt
     - ss_cold
     - ff_hot
   * - gain at 1 kHz
     - model
     - 40.39 dB
     - 39.91 dB
     - 40.39 dB
   * -
     - extracted
     - 40.34 dB
     - 39.87 dB
     - 40.39 dB
   * - upper band edge
     - model
     - 46.9 kHz
     - 37.6 kHz
     - 49.9 kHz
   * -
     - extracted
     - 48.3 kHz
     - 37.7 kHz
     - 50.2 kHz
   * - lower band edge
     - model
     - 0.073 Hz
     - 0.030 Hz
     - 0.62 Hz
   * -
     - extracted
     - 0.073 Hz
     - 0.031 Hz
     - 0.79 Hz
   * - CMRR at 50 Hz
     - model
     - 102.6 dB
     - 90.6 dB
     - 91.2 dB
   * -
     - extracted
     - 97.0 dB
     - 95.5 dB
     - 91.4 dB
   * - input noise, 10 Hz to 10 kHz
     - model
     - 15.3 uVrms
     - 14.8 uVrms
     - 28.3 uVrms
   * -
     - extracted
     - 16.0 uVrms
     -
     -

The transistors' gain here is the AC gain at 1 kHz of the model bench's own run, and their band
edges are the ac bench's. The other transistor figures are the rows above.

The model's lower edge at ff_hot is 21 % low, because the OTA's gain falls from 60.1 dB at 10 Hz to
57.7 dB below 1 Hz there, and the model's A keeps its 10 Hz value. Its CMRR differs from the
transistors' by up to 5.6 dB, because the common-mode gain of the open-loop OTA is not exactly the
closed channel's. The model's noise adds both electrodes' thermal noise and the same junction shot
estimate over all four input nodes, which dominates at ff_hot.

Long record
~~~~~~~~~~~

The model carries a 60 s record at 20 kHz: synthetic LFP and spikes, an electrode drift of 20 uV/s
and a 20 mV offset step at 20 s, through the channel's transfer function with the servo. The
recovery from the step is taken from the step alone, over 20000 s at 20 Hz.

.. list-table::
   :header-rows: 1

   * - figure
     - source
     - tt
     - ss_cold
     - ff_hot
   * - OUT back within 1 mV of VCM after the step
     - model
     - 219 s
     - 1568 s
     - 3.3 s
   * - peak excursion of OUT after the step
     - model
     - 2197 mV
     - 2144 mV
     - 2089 mV
   * - spike-band residual, 300 Hz to 5 kHz, last 2 s
     - model
     - 0.041 %
     - 0.042 %
     - 0.052 %

The model is linear, so OUT is not held within the supply. In the transistors a 20 mV step drives
OUT to a rail, the loop opens, and the servo can hold only a small part of it (the VS shift it asks
for in the linear model is about 0.3 V), so the transistors are expected to recover more slowly
than these figures. The slow tail comes from the input nodes, which keep most of the step and
discharge through their junctions over tens of seconds at tt and much longer when cold. No
transistor run covers the step, because it is far longer than a transient that CI can carry.

``make model`` runs the model bench at tt and the long record in about 15 s.

Area
----

The OTA core is drawn: 196.7 um by 731.3 um, ``mbf_ota.area_um2`` = 143810 um2 in
``signoff run signoff/ota.toml``. The other blocks are not drawn, and ``make area``
(``python3 -m mbf.area build/signoff/ota/report.json``) estimates them from their netlists and the
kit's rules, with no allowance for routing.

.. list-table::
   :header-rows: 1

   * - block
     - instances
     - area (um2)
     - source
   * - mbf_ota
     - 1
     - 143810
     - drawn
   * - mbf_servo
     - 1
     - 77765
     - estimate, 71142 of it MIM (100 pF and 40 pF)
   * - mbf_feedback
     - 4
     - 65819
     - estimate, 16455 each
   * - mbf_bias
     - 1
     - 6190
     - estimate
   * - mbf_vcm
     - 1
     - 5295
     - estimate
   * - channel
     -
     - 298878
     - estimate, about 0.30 mm2

The same rules give 28518 um2 for the OTA's schematic, five times less than its drawn cell, because
the drawn OTA gives every matched segment its own well and tap ring. The undrawn blocks will grow
when drawn, although their MIM capacitors, which dominate them, grow least.

Power
-----

The power bench splits the supply power by block at the end of its idle transient. The bias figure
includes the 100 nA reference, and the feedback networks draw nothing from the supply.

.. list-table::
   :header-rows: 1

   * - block
     - source
     - tt
     - ss_cold
     - ff_hot
     - 30 samples at tt
   * - mbf_ota
     - extracted
     - 2107 nW
     - 1714 nW
     - 2815 nW
     - 1975 to 2216 nW
   * - mbf_bias
     - schematic
     - 169 nW
     - 143 nW
     - 200 nW
     - 161 to 176 nW
   * - mbf_vcm
     - schematic
     - 39 nW
     - 28 nW
     - 56 nW
     - 39 to 40 nW
   * - mbf_servo
     - schematic
     - 11 nW
     - 7 nW
     - 15 nW
     - 9 to 12 nW
   * - channel
     -
     - 2326 nW
     - 1892 nW
     - 3086 nW
     - 2188 to 2439 nW

Crossings
---------

``make crossings`` runs the shortest testbenches once, outside CI, at ss_cold_lowrc (ss, 0.45 V,
0 C, low R and C), ff_hot_lowv (ff, 0.45 V, 70 C, low R and C), sf and fs (0.5 V, 27 C), fs_hot
(fs, 0.5 V, 70 C), and the cmrr testbench with one side's input junctions scaled by 2 %. Every row is met there, as
doc/crossings.rst records with its figures.

Not met
-------

- Input node capacitance against Cin, a stretch row of the architecture's budget: 17.6 % at tt
  (10 % asked). The depletion capacitance under the body-driven gates dominates.
- The architecture's open-loop gain target of 62 dB: 57.7 dB at ss_cold. The 56 dB row is met,
  with 0.45 dB to spare at fs_hot in the crossings run.
- Well junction leakage is simulated in the wells testbench only, with the kit's well diode cards
  without series resistance, because signoff does not take the diodes into a cell. In the channel
  run (extracted OTA) VS stays within 1.24, 2.37 and 0.10 mV of VCM at tt, ss_cold and ff_hot
  (55.5 mV over the samples, limit 60 mV) and every input body's forward bias under 60 mV. The other testbenches carry the wells' capacitance
  only.
- By the kit's junction formula an input p-well holds about 0.96 pF against the 0.30 pF that Magic
  extracts, which would add about 0.65 pF to each NMOS input node. This is a hand estimate.
- The n-well of each pseudo-resistor has neither a capacitance estimate nor a junction diode.

Plots
-----

Every plot names in its footnote the run and netlist that made it. ``make plots`` draws them from
the last channel run, and the committed plots come from the run that gives the results above. The
layout picture is rendered from the GDS by ``layout/picture.py``.

.. image:: plot_gain.png

.. image:: plot_noise.png

.. image:: plot_cmrr.png

.. image:: plot_neural.png

.. image:: plot_model.png

.. image:: mbf_ota_layout.png
