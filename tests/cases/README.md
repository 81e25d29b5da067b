# Test cases

The cases for the post scripts, the data reader and the stimulus generator are written by hand or by a script kept beside them. No output of a simulation is kept: the tests run ngspice where they need its files.

## Post-script data sets

`post/make_cases.py` writes one data set per bench, plus a few broken ones, in the ngspice wrdata
layout. `tests/test_post.py` runs it into a temporary folder once per session, so the data sets are
not kept in the tree. The known answer of each set is derived in the test. The neural set is built
from `mbf.stimulus`.

## Reader cases

The small files in `spicedata/` are written by hand, one defect each. `spicedata/rc.sp` is run by
ngspice in a temporary folder during the tests, and the reader is checked on the files it writes.

## Stimulus

`stimulus/filesource.sp` feeds a generated record through the XSPICE filesource model. `tests/test_stimulus.py` runs it with ngspice in a temporary folder.

## Device tables

`devices/deck.spice` and `devices/supply.spice` are run by ngspice in a temporary folder. The first
gives the device-table reader a long instance path, the second gives the supply split a PMOS whose
drain on VDD acts as its source and junctions biased forward at 70 C, against the source current.
The other files in `devices/` are written by hand.

## Well extraction

`wells/cell.ext` is a hand-written Magic extraction of a small cell with one p-well on a port, one
unnamed p-well, one unnamed n-well and a deep n-well on VDD, in the units that Magic writes for
sky130A. `wells/own.spice` and `wells/reference.spice` are the same three devices with Magic's
generated net names and with schematic names.

## Results tables

`docs/runs/` holds two small signoff runs written by hand, a `report.json` and a `spec/values.csv`
each, and `docs/signoff/` the two configurations whose cells they name. The channel run has a
stretch row, a row with temperatures, a mismatch row that fails, a row with no reader's title and a
row missing at one corner. `tests/test_docs.py` derives its broken cases from copies of them.

## Headroom

`headroom/planted.spice` is run by ngspice in a temporary folder. It holds one device of each
block that the headroom post judges, with the common-mode trim's drain held at 2 UT of 27 C, so
the post must give a margin of -2 UT and name that device.
