* Breakpoints through each clock edge. Every pulse corner is one, and ngspice restarts after it
* with a tenth of the gap to the next. These idle sources put one every 0.25 ns over the first
* 1.75 ns of each edge, where the flip-flops switch. With the default steps a whole edge could pass
* in one 300 to 600 ps step, in which a flip-flop of the parasitic-free cells lost its state.
vstep0 step0 0 pulse(0 1 62.5n 0.25n 0.25n 0.25n 62.5n)
rstep0 step0 0 1k
vstep1 step1 0 pulse(0 1 63.5n 0.25n 0.25n 0.25n 62.5n)
rstep1 step1 0 1k
