* Stand-in for the comparator fixture in the DAC skew deck: a clock as the fixture's and DAC outputs
* that step up up_delay after falling edges 2 and 4 and down down_delay after 3 and 5, in 20 ps.
* The test sets up_delay, down_delay and late, which moves the last step past the end of the run.
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vdp dp 0 pwl(0 0.2
+ {2*tclk+up_delay} 0.2 {2*tclk+up_delay+20p} 0.8
+ {3*tclk+down_delay} 0.8 {3*tclk+down_delay+20p} 0.2
+ {4*tclk+up_delay} 0.2 {4*tclk+up_delay+20p} 0.8
+ {5*tclk+down_delay+late} 0.8 {5*tclk+down_delay+late+20p} 0.2)
vdn dn 0 pwl(0 0.8
+ {2*tclk+up_delay} 0.8 {2*tclk+up_delay+20p} 0.2
+ {3*tclk+down_delay} 0.2 {3*tclk+down_delay+20p} 0.8
+ {4*tclk+up_delay} 0.8 {4*tclk+up_delay+20p} 0.2
+ {5*tclk+down_delay+late} 0.2 {5*tclk+down_delay+late+20p} 0.8)
