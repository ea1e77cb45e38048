Energy per cycle of lipipe_domor4_1 and sg13g2_or4_1 at 400 MHz, 50% DTC, input A alternating

* One supply for each gate, so that each energy is read alone.
vdd_dom vdd_dom 0 {vdd}
vdd_kit vdd_kit 0 {vdd}

* Drivers with 0.08 ns from 20% to 80%, the middle of the characterisation grid, so a full
* ramp of 0.08 ns / 0.6. CLK rises 0.5 ns into each 2.5 ns cycle and is high for half of it
* at 50%. A is high in odd cycles and changes at the start of a cycle, while CLK is low.
.param ramp = '0.08n/0.6'
vclk clk 0 pulse(0 {vdd} 0.5n {ramp} {ramp} {1.25n - ramp} 2.5n)
va a 0 pulse(0 {vdd} 0 {ramp} {ramp} {2.5n - ramp} 5n)

* Each pin is fed through a 0 V probe, whose current is the charge its driver puts in.
vp_clk_dom clk clk_dom 0
vp_a_dom a a_dom 0
vp_a_kit a a_kit 0

* gates, the other inputs low, 5 fF on each X (the middle load of the grid)
xdom a_dom 0 0 0 clk_dom x_dom vdd_dom 0 lipipe_domor4_1
xkit x_kit a_kit 0 0 0 vdd_kit 0 sg13g2_or4_1
cx_dom x_dom 0 5f
cx_kit x_kit 0 5f

.tran 1p 25.2n 0 5p

* The figures are averages over cycles 3 to 10 (5 to 25 ns), four whole periods of A's
* pattern, as in energy_nor4.sp. The domino's supply is read over each half apart, so that
* a start-up still dying away shows as a difference.
.meas tran dom_supply_q integ i(vdd_dom) from=5n to=25n
.meas tran dom_supply_early_q integ i(vdd_dom) from=5n to=15n
.meas tran dom_supply_late_q integ i(vdd_dom) from=15n to=25n
.meas tran kit_supply_q integ i(vdd_kit) from=5n to=25n
.meas tran dom_supply_fj param='-dom_supply_q*vdd/8*1e15'
.meas tran dom_supply_early_fj param='-dom_supply_early_q*vdd/4*1e15'
.meas tran dom_supply_late_fj param='-dom_supply_late_q*vdd/4*1e15'
.meas tran kit_supply_fj param='-kit_supply_q*vdd/8*1e15'

* A driver's energy is VDD times the charge it puts into its pin from the start of each
* rising edge to the start of the next falling one, when a CMOS driver's PMOS would carry it.
.meas tran clk_dom_q1 integ i(vp_clk_dom) from=5.5n to=6.75n
.meas tran clk_dom_q2 integ i(vp_clk_dom) from=8n to=9.25n
.meas tran clk_dom_q3 integ i(vp_clk_dom) from=10.5n to=11.75n
.meas tran clk_dom_q4 integ i(vp_clk_dom) from=13n to=14.25n
.meas tran clk_dom_q5 integ i(vp_clk_dom) from=15.5n to=16.75n
.meas tran clk_dom_q6 integ i(vp_clk_dom) from=18n to=19.25n
.meas tran clk_dom_q7 integ i(vp_clk_dom) from=20.5n to=21.75n
.meas tran clk_dom_q8 integ i(vp_clk_dom) from=23n to=24.25n
.meas tran a_dom_q1 integ i(vp_a_dom) from=5n to=7.5n
.meas tran a_dom_q2 integ i(vp_a_dom) from=10n to=12.5n
.meas tran a_dom_q3 integ i(vp_a_dom) from=15n to=17.5n
.meas tran a_dom_q4 integ i(vp_a_dom) from=20n to=22.5n
.meas tran a_kit_q1 integ i(vp_a_kit) from=5n to=7.5n
.meas tran a_kit_q2 integ i(vp_a_kit) from=10n to=12.5n
.meas tran a_kit_q3 integ i(vp_a_kit) from=15n to=17.5n
.meas tran a_kit_q4 integ i(vp_a_kit) from=20n to=22.5n
.meas tran clk_dom_fj param='(clk_dom_q1 + clk_dom_q2 + clk_dom_q3 + clk_dom_q4 + clk_dom_q5 + clk_dom_q6 + clk_dom_q7 + clk_dom_q8)*vdd/8*1e15'
.meas tran a_dom_fj param='(a_dom_q1 + a_dom_q2 + a_dom_q3 + a_dom_q4)*vdd/8*1e15'
.meas tran a_kit_fj param='(a_kit_q1 + a_kit_q2 + a_kit_q3 + a_kit_q4)*vdd/8*1e15'

* Both X are read late in the evaluation of cycle 3 (A high) and of cycle 4 (A low), since an
* energy means nothing if the gate did not switch.
.meas tran x_dom_high_v find v(x_dom) at=6.6n
.meas tran x_dom_low_v find v(x_dom) at=9.1n
.meas tran x_kit_high_v find v(x_kit) at=6.6n
.meas tran x_kit_low_v find v(x_kit) at=9.1n

.end
