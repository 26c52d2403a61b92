# Phase coupling in the first wire channel

The first wire channel packed the 21 ring nets onto adjacent m3 tracks at 0.7 um pitch, with a VSS shield only between the groups of N, PH and P tracks. The extracted ring had 8.7 fF between neighbouring phase tracks (PH0 to PH1, for example), and since neighbouring phases swing in opposite directions that coupling counts about twice. It also broke the symmetry we wanted, because PH0 and PH6 had a shield on one side where the other phases had a second phase, and their coupling to the other phases differed (PH0 to PH6 4.1 fF). We now put a VSS shield on either side of every track, at 0.65 um pitch. Every phase then sees the same neighbours, and the coupling between neighbouring phases fell to 3.7 fF, all of it where a stage's input column passes its output column.
