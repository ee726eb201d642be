# Held residue in the stage-2 bench

The bench `stage2_tran` charges both DACs through a stand-in of `s2_sample` and then opens it. Two first runs of `signoff sim signoff/pemtrix.toml stage2_tran` (schematic) held the wrong residue.

- With a 2 kohm source and 3 ns of settling the tops held 8.05 LSB2 instead of about 10.5 at tt, because both DACs together take a time constant of about 1 ns. We lowered the source to 1 kohm and moved the end of the ramp to 3 ns, which leaves 5 ns to settle.
- At ss_cold the CMOS stand-in switch held 4.8 LSB2 with a common mode of 0.68 V, far from the 0.54 V it was driven to. Near mid-rail at 1.08 V neither device of the switch conducts well. We drive the stand-in's gates 0.4 V beyond the rails, since the switch and its drive belong to the residue amplifier core, and the bench only needs a held residue with the right parasitic. The held residue is now 10.54 to 10.58 LSB2 at all three corners.

The bench counts a held residue outside 10 to 11 LSB2 as a decision error, because the codes it steps through are those of that interval.
