# Stage-2 comparator memory on the DAC

In the first cut the tail node of `s2_comp` and `s2_interp` floated while the clock was low. After a decision the tail sits near vss, so the input pair stays on and gives its channel charge back to the floating top plates only slowly, as the tail creeps up in weak inversion. The amount depends on the two input voltages, so each decision left a differential error that decayed over several nanoseconds.

`signoff sim signoff/pemtrix.toml stage2_tran --corner tt` (schematic) showed it as a shift of 2.07 mV in the top-plate difference of DAC A across the cycle-1 decision, with 0.38 V of difference at the inputs. The 1 LSB2 move from cycle 2a to cycle 2b measured 0.983 LSB2 (0.973 at ff_hot), although the 24 LSB2 move measured 1.000.

We added a small PMOS that precharges the tail to vdd while the clock is low. The pair is then off in reset whatever its inputs, and the channel charge returns within the reset phase. The same run gave a shift of -0.13 mV and a 1 LSB2 move of 1.002 LSB2. With the negative-residue copy now in the bench it gives -0.32 mV and 1.005 LSB2. The precharge adds about 0.3 uW at 5 MS/s and did not change the decision time at tt.
