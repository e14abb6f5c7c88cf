# Reset test found no image in a relative run folder

## What we saw

`python3 benches/logic.py` with `SIGNOFF_DIR` set to a relative folder stopped at the reset test: vvp reported that it could not open `reset.vvp`, and the bench exited with 1.

## Cause

The runner compiled the image to a path under the run folder and then started vvp from inside that folder, so a relative path pointed one folder too deep. signoff passes an absolute folder, which is why its runs never showed it.

## Fix

The runner resolves the run folder to an absolute path before it builds anything.
