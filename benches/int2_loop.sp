* Second integrator in the small-signal fixture. Its inputs come from a common-mode source,
* because behind the first integrator with a fixed alternating DAC it would reach a rail in
* about 13 cycles. The comparator loads its outputs.
.param unit=5.44

* INPUT
vin_src in_board 0 dc {vcm} pwl(0 0 10u {vcm})
rinp in_board inp 1k
rinn in_board inn 1k

* NEXT STAGE
* The comparator is clocked 3 ns ahead of p1 in the transient, as the strobe is, and held in
* reset (clk low) for .op and .ac, where a latch in evaluation would sit at a metastable point.
vcmp cmp_s 0 dc 0 pulse(0 {vdd} {10u-3n} 2n 2n {0.5/fclk-11n} {1/fclk})
rcmp cmp_s cmp 100
xcomp outp_l outn_l cmp q qb vdd 0 comparator
cq q 0 20f
cqb qb 0 10f

.control
set boosted_load = ( )
.endc

.include benches/loop.sp
