# Residue amplifier: timer width as a trim knob

With seven equal segments (0.15 um) on a 0.5 um base, the eight codes at tt stepped from 9.6% down to 3.2%, so the step was uneven by a factor of three. Widening every segment to pull the untrimmed gain down moved it far less than expected, because the drains of all sixteen timer devices load the timer node, and the gain then followed only about the 0.12th power of the width.

We removed the first MIM on the timer node, gave the node inverter a high threshold, and sized the seven thermometer segments to grow with the code (0.11 to 0.22 um equivalent on a 0.7 um base). A MIM of about 3.4 fF on the timer node then sets the untrimmed gain, which is a steadier knob than the width. In `signoff sim signoff/pemtrix.toml ra_gain --corner tt` (schematic) the steps are 3.3% to 5.1% and code 4 gives 31.66.
