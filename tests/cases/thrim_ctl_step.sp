* thrim_ctl from its generated netlist at tt: reset released at TRIM = +7, then a step to +8
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include spice/thrim_ctl.spice

vout vout 0 1.2
vclk clk 0 pulse(0 1.2 5n 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 22n 0 22.1n 1.2)
vtrim4 trim4 0 0
vtrim3 trim3 0 pwl(0 0 112n 0 112.1n 1.2)
vtrim2 trim2 0 pwl(0 1.2 112n 1.2 112.1n 0)
vtrim1 trim1 0 pwl(0 1.2 112n 1.2 112.1n 0)
vtrim0 trim0 0 pwl(0 1.2 112n 1.2 112.1n 0)

xctl vout 0 clk rst_n trim4 trim3 trim2 trim1 trim0 g4 g3 g2 g1 g0 thrim_ctl

* Wire and level-shifter input on each select line
cg4 g4 0 20f
cg3 g3 0 20f
cg2 g2 0 20f
cg1 g1 0 20f
cg0 g0 0 20f

.options rshunt=1e12

.control
tran 50p 180n
wrdata thrim_ctl_step.txt v(g4) v(g3) v(g2) v(g1) v(g0)
.endc
.end
