# morebodyfrontend

morebodyfrontend is a capacitively coupled neural recording channel for an implantable sensing chip,
built on a single 0.5 V supply in SKY130. It amplifies the difference of two electrodes by 40 dB
from below 5 Hz to above 10 kHz on 2.3 uW. The core is a dual-path body-driven OTA, in which the
bodies of both its NMOS and its PMOS input pairs take the input. `doc/datasheet.rst` is the
datasheet.

## Results

The transistor figures ("extracted") come from one whole run of `signoff run signoff/channel.toml`,
with the OTA extracted from its layout and the other blocks as schematics. The model figures come
from the model bench of the same run. tt is 0.5 V and 27 C, ss_cold 0.45 V and 0 C, ff_hot 0.55 V
and 70 C, and the last column is the worst of 30 fixed-seed mismatch samples at tt.

| row | limit | from | tt | ss_cold | ff_hot | 30 samples |
| --- | --- | --- | --- | --- | --- | --- |
| midband gain, 1 kHz, 1 mVpp | 39 to 41 dB | extracted | 40.33 dB | 39.85 dB | 40.37 dB | |
| upper band edge | at least 10 kHz | extracted | 48.3 kHz | 37.7 kHz | 50.2 kHz | |
| lower band edge | at most 5 Hz | extracted | 0.073 Hz | 0.031 Hz | 0.79 Hz | |
| CMRR at 50 Hz | at least 40 dB | extracted | 97.0 dB | 95.5 dB | 91.4 dB | 64.3 dB |
| input noise, 10 Hz to 10 kHz | at most 25 uVrms | extracted | 16.0 uVrms | | | |
| phase margin, main loop | at least 50 deg | extracted | 69.6 deg | 79.4 deg | 72.5 deg | |
| phase margin, servo loop | at least 50 deg | extracted | 68.5 deg | 88.0 deg | 69.5 deg | |
| supply power | at most 5 uW | extracted | 2.33 uW | | | |
| OTA open-loop gain | at least 56 dB | extracted | 60.7 dB | 57.7 dB | 60.0 dB | |
| neural record residual | at most 5 % at tt, 10 % | extracted | 1.28 % | 1.60 % | 2.15 % | |
| gain 0.4 s after power-up | 39 to 41 dB | extracted | 40.30 dB | 39.92 dB | 40.39 dB | |
| model's upper band edge against the transistors | at most 10 % | model | 2.8 % | 0.3 % | 0.6 % | |

The noise figure is from `.noise` with the input junctions' shot noise added as an upper estimate.
Both stretch rows are met, and the input node capacitance against Cin (17.6 %, 10 % asked) is the
one stretch row missed. The drawn OTA passes `signoff run signoff/ota.toml` (DRC, LVS, extraction)
and is 196.7 um by 731.3 um. `signoff/pending` lists what is open.

## Commands

The main job, every channel bench at the typical corner:

    make sim

The tests, as CI calls them (this builds the body-sweep tables first):

    make test

The whole sign-off over corners and mismatch:

    make signoff

Other targets:

| target | does |
| --- | --- |
| `make extracted` | draws the OTA and extracts it with its fingers merged, for `make sim` and `make signoff` |
| `make model` | runs the model bench at tt and the model's long record, in about 15 s |
| `make plots` | draws the main curves of the last channel run and the layout into `doc/` |
| `make area` | prints the area of the drawn OTA and an estimate of the other blocks |
| `make crossings` | runs the shortest benches at the crossings beyond the corners, outside CI |
| `make tables` | builds the body-sweep gm/ID tables into `build/tables/` |
| `make size` | prints every device's width and operating points from the tables |
| `make netlists` | types out `circuit/mbf_feedback.spice` |
| `make layout` | draws `build/layout/mbf_ota.gds` |

## Design

```
            +-[fb]- INNN -+
 ELEC  -----+             |    +-----------+
            +-[fb]- INNP -+----+           +--+-- OUT -- 1 pF
            +-[fb]- INPN -+    |  mbf_ota  |  |
 ELREF -----+             |    |           |<-+-- VS <-[mbf_servo]<- OUT, VCM
            +-[fb]- INPP -+    +-----+-----+  |
                                     | VBN VBP VB4 R
 VDD -[mbf_vcm]- VNB VCM VPB    IREF-[mbf_bias]
```

A body-driven PMOS mirror converts the OTA's two input paths to one output, and a gate-driven
class-AB stage drives the output without a Miller capacitor. Each electrode drives two feedback
networks (`mbf_feedback`), one into the NMOS bodies referred to VNB and one into the PMOS bodies
referred to VPB. The inverting networks return OUT through Cf, the non-inverting ones return VCM.
In band, OUT - VCM = -(Cin/Cf)(V(ELEC) - V(ELREF)) with Cf of three unit MIMs and Cin of 390, a
ratio of 130. A common-mode loop in the OTA holds its first-stage nodes at a replica level from
`mbf_bias`, so the class-AB output stage carries a defined current at every corner. A slow servo
holds OUT on the analog ground and sets the lower band edge. `doc/architecture.rst` describes the
OTA, the bias and the servo, and `doc/layout.rst` the drawn OTA.

| pin | direction | function |
| --- | --- | --- |
| VDD, VSS | supply | 0.45 to 0.55 V |
| ELEC, ELREF | input | recording and reference electrodes, AC coupled |
| IREF | input | 100 nA reference current into the chip |
| OUT | output | amplified signal around VCM, 1 pF load |
| VCM | output | analog ground at VDD/2 |

`mbf/model.py` gives the channel as its equations, with parameters that the model bench takes from
block testbenches at each corner (`benches/model/`). Three planted faults stand as `[[fault]]`
entries, two circuit slips in `signoff/channel.toml` and one layout slip in `signoff/ota.toml`, each a
patch in `tests/faults/` (`doc/faults.rst`). `doc/crossings.rst` gives the crossings, every one of
which meets every row, `doc/design_notes.rst` the failures met and `doc/design_review.rst` the review
findings.

The wells testbench adds the input wells' junction leakage, with the drawn OTA's well areas read
from its layout (`mbf/wells.py`), and holds VS within 60 mV of VCM and every input body's forward
bias under 100 mV. In the channel run above (extracted OTA) VS sits 1.24, 2.37 and 0.10 mV from VCM
at tt, ss_cold and ff_hot (55.5 mV at worst over the samples), and the largest forward bias is
59.5 mV, at ss_cold.

## Tools

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Magic, netgen and KLayout, Python 3
with numpy, gdstk, matplotlib and pytest, and
`signoff`, the sign-off tool that runs the benches at every corner and holds each figure to the
specification's locked limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

## Tree

| folder | contents |
| --- | --- |
| `circuit/` | one hand-written subcircuit per block and the top level `mbf_channel`. `mbf_feedback.spice` is typed out by `mbf_feedback.py` beside it |
| `benches/` | plain ngspice decks, one per bench, the shared electrode and reference models, and the model's block decks in `benches/model/` |
| `mbf/` | tables, sizing, stimulus, measurement and post scripts, the device-table reader, the finger merge, the crossing copy, the model and its bench, the area estimate and the plots |
| `layout/` | the gdstk script of the OTA core and its picture script |
| `signoff/` | the channel and OTA configurations, the copied locked limits and the pending list |
| `crossings/` | the crossing configuration, run by `make crossings` and not by CI |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, architecture, layout, crossings, faults, design review, design notes and the plots |
