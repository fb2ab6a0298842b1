* ==============================================================================
* sequencer.inc    la_wake co-simulated, with its clock, reset and enable
* ==============================================================================

* rst_n is released at 5 ns and en rises at 20 ns, 0.1 ns after a clock edge
* at 19.9 ns, so pd falls after the longest latency of three periods.
.param t_rst=5n t_en=20n clock_period=8n clock_edge=19.9n logic_edge=100p

* The clock is made from the time itself, because the breakpoints of a long
* pulse train stop the transient at a small step limit.
bclk  clk   0   v = {vdd}*min(1, max(0, v(clock_phase)/{logic_edge})) - {vdd}*min(1, max(0, (v(clock_phase) - {clock_period/2})/{logic_edge}))
bcph  clock_phase 0 v = max(time - {clock_edge} + {logic_edge/2} + {3*clock_period}, 0) - {clock_period}*floor(max(time - {clock_edge} + {logic_edge/2} + {3*clock_period}, 0)/{clock_period})
vrst  rst_n 0   pwl(0 0 {t_rst} 0 {t_rst + logic_edge} {vdd})
ven   en    0   pwl(0 0 {t_en} 0 {t_en + logic_edge} {vdd})

* pd leaves la_wake_cosim inverted, so that the bridge's initial zero holds
* the macro in power-down at the operating point.
aadc  [clk rst_n en rate_pin] [clk_d rst_n_d en_d rate_pin_d] logic_in
awake [clk_d rst_n_d en_d rate_pin_d] [pd_n_d fast_d ready_d rate_d] la_wake
apd   [pd_n_d] [pd] logic_out_inverted
aout  [fast_d ready_d rate_d] [fast ready rate] logic_out
.model logic_in           adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model la_wake            d_cosim(simulation="ivlng" sim_args=["$ROOT/build/wake/la_wake_cosim.vvp"] delay=300p)
.model logic_out_inverted dac_bridge(out_low={vdd} out_high=0 t_rise={logic_edge} t_fall={logic_edge})
.model logic_out          dac_bridge(out_low=0 out_high={vdd} t_rise={logic_edge} t_fall={logic_edge})
