# logic: the cell-view check deck misread its own control script

Seen: the first full run of `benches/logic_cells_check.sp` printed `Q = 2.99792E+08` for every
sampled cycle and `Error: ambiguous output redirect` for the RSTL, VALID and CKEN checks, so it
reported 14 failures that said nothing about the logic. The delay figures of that run were sound.

Cause: in ngspice's control language `c` (like `e`, `i`, `pi`, `boltz`) is a built-in constant,
so `let c = ...` did not hold the code, and `>` and `<` inside `let` and `if` are taken as output
redirections.

Fix: the code variable is `code`, the loop index `ii`, and comparisons use `gt`, `lt`, `or`.
The run also took 35 minutes at reltol 1e-4 for 476 ns of 66 cells at transistor level; the check
now runs at reltol 1e-3 (ngspice's default), and the cosim wrapper's delays cite the 1e-4 run.
