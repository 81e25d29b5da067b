# Test cases

The cases for the post scripts, the data reader and the stimulus generator are written by hand or by a script kept beside them. Files that come from a real ngspice run are listed in a table under their heading.

## Post-script data sets

`post/make_cases.py` writes every `post/*/*.dat` file in the ngspice wrdata layout. The known answer of each set is derived in `tests/test_post.py`. To regenerate after a change, run it from the project root:

    python3 tests/cases/post/make_cases.py

`test_cases_are_current` regenerates them into a temporary folder and fails when a kept file differs. The neural set is built from `mbf.stimulus`, so a change to the generator needs the cases written again.

## Reader cases

The small files in `spicedata/` are written by hand, one defect each. The following were produced by a real ngspice run:

| file | how it was made |
| --- | --- |
| `spicedata/rc_ac.dat`, `spicedata/rc_op.dat`, `spicedata/rc_new.dat` | `ngspice -b rc.sp` (ngspice-45) in a copy of `spicedata/` |

## Stimulus

`stimulus/filesource.sp` feeds a generated record through the XSPICE filesource model. `tests/test_stimulus.py` runs it with ngspice in a temporary folder.
