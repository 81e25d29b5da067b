Planted faults
==============

Three slips are planted as ``[[fault]]`` entries. Each is a patch in ``tests/faults/`` that signoff
applies to a copy of the project, and each must turn a row or check that passes on the clean tree
into one that fails. The figures below come from the faults check of the whole runs
``signoff run signoff/channel.toml`` (SIGNOFF OPEN) and ``signoff run signoff/ota.toml`` (SIGNOFF
PASS) at commit c583c10, read from each fault's own run folder. Every channel figure is on the extracted OTA,
with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - entry
     - configuration
     - patch
     - slip
     - caught by
     - figure under the fault
   * - fault_circuit_model
     - channel.toml
     - ``input_units_as_ratio.patch``
     - ``UNITS_IN`` typed as the Cin/Cf ratio (130) instead of 390, in the generator and its netlist
     - ``spec:midband_gain``
     - 31.92, 31.72 and 31.90 dB at tt, ss_cold and ff_hot (40.38 dB clean at tt)
   * - fault_circuit
     - channel.toml
     - ``replica_unscaled.patch``
     - replica XMB7 given MN5's own size (W=60 nf=6) instead of 0.3 of it
     - ``spec:output_stage_current_mn5``
     - 96.2, 95.8 and 83.0 nA at tt, ss_cold and ff_hot (325.2 nA clean at tt)
   * - fault_layout
     - ota.toml
     - ``lvtn_nmos_only.patch``
     - lvtn drawn over NMOS diffusion only, so every PMOS extracts as pfet_01v8
     - ``lvs``
     - 16 pfet_01v8 in the layout against 16 pfet_01v8_lvt in the schematic

The first fault moves Cin, a parameter of the channel model. The gain falls by about 8.5 dB and
not the 9.5 dB of the ratio alone, because the smaller Cin raises the loop factor and the loop
takes less of the gain. The second fault leaves supply power within its row (2.11, 1.70 and
2.96 uW at tt, ss_cold and ff_hot) and is caught only by the output-stage current rows, with MN6 at
96 to 99 nA beside MN5.

The layout fault's run applies the patch, redraws the GDS with ``make layout`` and runs the lvs
check alone, which fails on the device kinds. DRC is not run on the patched layout, so the entry
shows only that LVS catches the slip.

Run times
---------

Each row is rerun at the three corners. In the whole runs at commit c583c10 the faults check took
14.3 s on the channel configuration and 5.5 s on the OTA configuration, as their reports give. The
times below come from the runs recorded with this note at commit 478c669. Under ``-j 2`` the
faulted gain runs took 16 s and the power runs 8 s. ``--only faults`` on the OTA configuration took
9 s, with the clean LVS, ``make layout`` in the copy and the faulted LVS.

``--only faults`` on the channel configuration took 266 s. Without the spec check in the same run,
signoff first runs every spec row on the clean tree at one core (``--items=`` empty), including the
neural and startup benches, to show that the named rows pass. With ``--only spec,faults -j 2`` the
clean figures come from the spec check and the faults check took 16 s (the whole run 150 s). A
whole ``signoff run`` therefore pays only the 16 s.

Slips considered and not used
-----------------------------

These were worked by hand and not simulated.

- Cf returned to the input (``XCF X IN``) leaves the OTA open loop. Its upper edge would then be
  the OTA's own pole, about 10 kHz from the 60.7 dB gain and the 47.8 kHz closed-loop edge, which is
  too close to the 10 kHz row to be a sure catch.
- A MIM with its plates swapped in the layout script may pass LVS, because whether netgen permutes
  the MIM terminals was not checked.
- Taking the right-end drain of a segment from the left-end device raises a KeyError on segments
  with no left end, which is a crash and not a catch.
