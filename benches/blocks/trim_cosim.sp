Trim logic co-simulated with Icarus through d_cosim
* ----------------------------------------------------------------------------
* trim_cosim.sp  Trim logic co-simulated with Icarus through d_cosim
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice

* settings the lock bench changes
.param block_len   = 8
.param preset_code = 6
.param enable      = 1
.param fallback    = 0

* timing
.param tclk   = {1/75meg}
.param tedge  = 100p
.param trst   = {4*tclk}
.param tturn  = {45*tclk}

.include solver.spice

* ============================================================================
* Stimulus
* ============================================================================

VDD   vdd   0 {vdd}
VCLK  clk   0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

* Every input other than CLK75 moves on a falling clock edge, half a cycle
* from the rising edge, so the adc_bridge's jitter of one time step cannot
* move an input across the edge that samples it.
VRST  rst_n 0 PWL(0 0 {trst} 0 {trst+tedge} {vdd})
VARB  arb   0 PWL(0 {vdd} {tturn} {vdd} {tturn+tedge} 0)
VEN   en    0 {vdd*enable}
VFB   fb    0 {vdd*fallback}
VRS   rs    0 0

* constant inputs from the parameters
VL0   len0  0 {vdd*(floor(block_len/1)   - 2*floor(block_len/2))}
VL1   len1  0 {vdd*(floor(block_len/2)   - 2*floor(block_len/4))}
VL2   len2  0 {vdd*(floor(block_len/4)   - 2*floor(block_len/8))}
VL3   len3  0 {vdd*(floor(block_len/8)   - 2*floor(block_len/16))}
VL4   len4  0 {vdd*(floor(block_len/16)  - 2*floor(block_len/32))}
VL5   len5  0 {vdd*(floor(block_len/32)  - 2*floor(block_len/64))}
VL6   len6  0 {vdd*(floor(block_len/64)  - 2*floor(block_len/128))}
VL7   len7  0 {vdd*(floor(block_len/128) - 2*floor(block_len/256))}
VP0   pre0  0 {vdd*(floor(preset_code/1) - 2*floor(preset_code/2))}
VP1   pre1  0 {vdd*(floor(preset_code/2) - 2*floor(preset_code/4))}
VP2   pre2  0 {vdd*(floor(preset_code/4) - 2*floor(preset_code/8))}
VP3   pre3  0 {vdd*(floor(preset_code/8) - 2*floor(preset_code/16))}

* ============================================================================
* Logic
* ============================================================================

AIN [clk rst_n en fb rs arb len0 len1 len2 len3 len4 len5 len6 len7 pre0 pre1 pre2 pre3]
+   [d_clk d_rst d_en d_fb d_rs d_arb d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7
+    d_p0 d_p1 d_p2 d_p3] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* trim_cosim.vvp must sit in the run folder (benches/cosim.py builds it there).
* Nodes are listed from the top bit of trim_cosim's in and out vectors down to
* bit 0, the order in which ivlng maps them.
ATRIM [d_p3 d_p2 d_p1 d_p0 d_l7 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0
+      d_arb d_rs d_fb d_en d_rst d_clk]
+     [d_step d_set d_sat d_c3 d_c2 d_c1 d_c0] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_cosim.vvp"] delay=1n

* The code bits move about 2.1 ns after CLK75 rises (input bridge, d_cosim
* delay and output edge).
AOUT [d_c0 d_c1 d_c2 d_c3 d_sat d_set d_step] [c0 c1 c2 c3 sat set step] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}

* readout
BCODE code  0 V = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3)) / {vdd}
BPRE  preset 0 V = (v(pre0) + 2*v(pre1) + 4*v(pre2) + 8*v(pre3)) / {vdd}

.control
tran $&cosim_grid 3.07u 0 $&cosim_step
linearize code sat set preset

* code once a cycle, a quarter cycle after the falling edge
let period = 1/75meg
let points = length(time)
let cycles = floor(time[points - 1] / period)
let cycle = 0
let steps = 0
let last = -1
while cycle < cycles
  let index = floor((cycle + 0.25) * period / (time[1] - time[0]))
  let now = floor(code[index] + 0.5)
  if now ne last
    if abs(now - last) eq 1
      let steps = steps + 1
    end
    let settled = set[index] gt 0.6
    let saturated = sat[index] gt 0.6
    echo "cycle $&cycle code $&now settled $&settled saturated $&saturated"
    let last = now
  end
  let cycle = cycle + 1
end

* A missing or mismatched logic image leaves the outputs at zero with no more
* than a warning, so the reset code and the preset load are checked here.
let start = floor(code[floor(0.25 * period / (time[1] - time[0]))] + 0.5)
let loaded = floor(code[floor(8.25 * period / (time[1] - time[0]))] + 0.5)
if start ne 8
  echo "Error: code reads $&start in reset, not 8"
end
if loaded ne floor(preset[0] + 0.5)
  echo "Error: code reads $&loaded after reset release, not the preset"
end
if steps eq 0
  echo "Error: the logic never stepped"
end

echo "steps = $&steps"
echo "final_code = $&last"
echo "final_saturated = $&saturated"
.endc
.end
