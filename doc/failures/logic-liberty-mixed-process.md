# No logic Liberty at an fs or sf corner

The levels post adds the logic's current from OpenSTA's `report_power` with the sky130hd Liberty of the run's corner (`scripts/logicpower.tcl`). `logicpower::liberty` knew tt, ss and ff and stopped on any other process with `no sky130hd Liberty for process "fs"`, because the kit ships sky130_fd_sc_hd Liberty files for tt, ss and ff only. So the levels bench could not finish at the crossings sf_cold, fs_cold, sf_hot and fs_hot. It also took one fixed supply for each process (1.80, 1.60 and 1.95 V), whatever the corner's own.

Fix: the nearest Liberty, by one rule. A mixed process (fs or sf) takes the tt files, since the logic's current is set by both device types at once and tt lies between them. Among the files of that process the nearest temperature wins, then the nearest supply. The ccsnoise copies are not used. The three sign-off corners keep the files that they had (tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95), while ff_hot_low at 1.62 V now takes ff_100C_1v65. The levels post prints the file on a line of its own (`logic Liberty: sky130_fd_sc_hd__tt_025C_1v80.lib`), and `tests/scripts/logicpower.test` holds the sign-off corners, fs and sf cold and hot and at temperatures nearer one or the other tt file, supplies on either side of a file, and a process that must fail.
