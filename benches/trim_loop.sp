* trim_loop: the trim search in Icarus, sampling OUT through the kit's flip-flop, closed on the macro
.include $ROOT/spice/delay_generator.spice

* tester's timing, with the search started at the edge after 14 ns and done 71 edges later
.param period=20n first=2n t_ref=4.945n
.param reset_end=12n start_from=14n start_to=34n

* supply and reference, as in the fixture
VDD vdd 0 {vdd}
IREF 0 iref 10u
RIREF iref 0 5meg
CIREF iref 0 0.5p
VEN en_src 0 {vdd}
REN en_src en 10k

* tester's sources through 1k with 100 ps edges
VTRIG trig_src 0 pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
RTRIG trig_src trig 1k
VREF ref_src 0 pulse(0 {vdd} {first+t_ref} 100p 100p {period/2-100p} {period})
RREF ref_src ref 1k
VRESET reset_src 0 pwl(0 0 {reset_end} 0 {reset_end+100p} {vdd})
RRESET reset_src rst_n 1k
VSTART start_src 0 pwl(0 0 {start_from} 0 {start_from+100p} {vdd} {start_to} {vdd} {start_to+100p} 0)
RSTART start_src start 1k

* sampler as the flow maps it: dfrtp_1 clocked through clkbuf_8, D straight from OUT
XCLOCK ref 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_8
XSAMPLER clk out rst_n 0 0 vdd vdd early sky130_fd_sc_hd__dfrtp_1

* state machine in Icarus, clocked like the sampler
* Every bridge takes 1 ps, since XSPICE's default of 1 ns would move the sampling edge by a fifth
* of the delay.
AIN [clk rst_n start early] [clk_d rst_n_d start_d early_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ASEARCH [clk_d rst_n_d start_d early_d] [trim4_d trim3_d trim2_d trim1_d trim0_d done_d] search
.model search d_cosim simulation="ivlng" sim_args=["trim_search.vvp"] delay=1p
AOUT [trim4_d trim3_d trim2_d trim1_d trim0_d done_d] [trim4_src trim3_src trim2_src trim1_src trim0_src done] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* TRIM into the fixture's 10k pins, column bus load
RTRIM4 trim4_src trim4 10k
RTRIM3 trim3_src trim3 10k
RTRIM2 trim2_src trim2 10k
RTRIM1 trim1_src trim1 10k
RTRIM0 trim0_src trim0 10k
COUT out 0 200f

XDUT trig en trim4 trim3 trim2 trim1 trim0 iref out vdd 0 delay_generator

.save v(trig) v(out) v(start) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* done rises at 1447 ns, and the third trigger after it at 1502 ns
tran 30p 1.51u
wrdata trim_loop.dat v(trig) v(out) v(start) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
.endc
.end
