# Three log readers, three rules for a failed run

The command benches run ngspice themselves and must decide from its log whether a run counts. Three readers did that, each with its own rule:

| Reader | Used by | Voided on |
|---|---|---|
| `figures::read` | supply | an error or fatal line, `failed!`, `timestep too small` |
| `figures::void_line` | ramp, smallinput | an error line, `mismatched XSPICE/co-simulator`, `time reversal` |
| `ringnoise::check_log` | noise, model, agreement, ringcmp | an error line, a measure that printed `= failed` |

So a supply run that printed `timestep too small` failed, while the same line in a noise, model or agreement deck passed, and the agreement bench scanned its cosimulation log for the co-simulator lines in a loop of its own. The levels and test-mode posts read the deck's `run.log` with no rule at all and left it to signoff, which voids on errors but not on the co-simulator's notes.

Fix: one rule in `scripts/figures.tcl` (`figures::voiding_line`), the union of the three, plus d_cosim's `XSPICE time is behind vtime` (`doc/failures/slow-clock-under-verilator.md`). Every reader calls it. `ringnoise::check_log` passes its log text to it, `figures::read` and `figures::void_line` use it as before, and the posts of levels, testmode and slowclock pass their deck's `run.log` through `figures::read` or `figures::check`. The agreement bench lost its own loop. `tests/scripts/figures.test` puts each voiding line into a real whole-channel log and checks that every reader refuses it, and that the clean log and a few lines that only look alike pass.
