Planted faults
==============

Three slips are planted as ``[[fault]]`` entries. Each is a patch in ``tests/faults/`` that signoff
applies to a copy of the project, and each must turn a row or check that passes on the clean tree
into one that fails. The figures below come from ``signoff run CONFIG --only faults -j 2`` and from
``signoff sim signoff/channel.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 2`` on the
patched tree. Every channel figure is on the extracted OTA, with the other blocks as schematics.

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
     - 31.69 to 31.90 dB over the three corners (40.33 dB clean at tt)
   * - fault_circuit
     - channel.toml
     - ``replica_unscaled.patch``
     - replica XMB7 given MN5's own size (W=60 nf=6) instead of 0.3 of it
     - ``spec:output_stage_current_mn5``
     - 91.9, 95.8 and 5.0 nA at tt, ss_cold and ff_hot (317.5 nA clean at tt)
   * - fault_layout
     - ota.toml
     - ``lvtn_nmos_only.patch``
     - lvtn drawn over NMOS diffusion only, so every PMOS extracts as pfet_01v8
     - ``lvs``
     - 16 pfet_01v8 in the layout against 16 pfet_01v8_lvt in the schematic, DRC clean

The first fault moves Cin, a parameter of the channel model. The gain falls by about 8.5 dB and
not the 9.5 dB of the ratio alone, because the smaller Cin raises the loop factor and the loop
takes less of the gain. The second fault leaves supply power within its row (1.70 to 2.83 uW) and
is caught only by the output-stage current rows. At ff_hot MN5 carries 5 nA and MN6 69 nA, so the
common-mode loop no longer holds XA and XB together there. The layout fault passes both DRC decks
and is caught only by LVS.

Run times
---------

Each row is rerun at the three corners. Under ``-j 2`` the faulted gain runs took 16 s and the
power runs 8 s. ``--only faults`` on the OTA configuration took 9 s, with the clean LVS,
``make layout`` in the copy and the faulted LVS.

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
