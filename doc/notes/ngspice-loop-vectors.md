# Vectors in ngspice control loops

The trim search runs an AC analysis for each code inside a while loop. Each analysis makes a new current plot, and a vector made with let before the loop is then no longer found, so the loop counter and the best code were lost after the first code.

The loop vectors are made in the const plot (setplot const before the loop), which every plot can read. Each meas result is also preset to a sentinel and checked after the analysis, because a failed meas keeps its old value.
