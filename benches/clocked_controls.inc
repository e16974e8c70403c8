* time-step controls of the clocked runs: the function benches' accesses and the read power bench
* Steps of 0.1 to 0.2 ns into the sense enable edge leave a state from which no later step
* converges. A chgtol of 0.3 fC keeps the femtofarad nodes of the delay chain and the sense
* latches below that, while trtol 14, twice the default, relaxes the larger nodes. Compared with
* tighter runs in doc/runs/function_tolerances.txt.
.options method=gear reltol=3e-3 abstol=1e-10 vntol=1e-5 chgtol=3e-16 trtol=14
