# wakeup waited for ever in a checkout under a mixed-case path

## What failed

A clean-clone CI run of commit a977696, made in a folder from `mktemp -d`
(/tmp/tmp.SKJsVbFJwW), failed every wakeup row. At typical and fast the
log begins "/tmp/tmp.skjsvbfjww/main/build/seq/sumwake_seq.vvp: Unable to
open input file", and the bench stopped with its error. At slow, ngspice
waited on a lock with no CPU time for 35 minutes, until the run was
stopped. The same commit's CI runs in /tmp/ci/main, a path with no
capitals, had passed, and so had every earlier run.

## Cause

ngspice lowercases every .model line except a file= parameter. The
sequencer's d_cosim wrapper names its Icarus build in sim_args, and the
project's own command benches (wakeup, and outside CI the loop record,
loop_cost and loop_accuracy) filled in the checkout's absolute path there.
With a capital in that path, the name that ngspice passed to Icarus pointed
to no file, and the co-simulation then failed or hung instead of ending the
run. The decks that signoff runs itself (wake_modes, powerdown_entry,
seq_cosim) were not affected, because signoff copies the file into the run
folder under a name of its own.

## Fix

write_deck in benches/model.tcl writes each deck that our benches run. It
copies the file that a sim_args names into the run folder, under its name in
lower case, and points the deck at the copy. It stops with an error if that
file is missing or is not given by an absolute path, or if two such files
share a name. The write-deck cases of tests/model.test hold it. The
rewritten wakeup deck was started from the same mixed-case folder at
typical and ran past 160 us of its transient in 60 s, with no open error.
