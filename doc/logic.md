# SAR logic

rtl/sar_logic.sv is the converter's control: a 4-bit cycle counter on the rising edge, the decisions and plate controls on the falling edge, and a two-flop reset synchroniser. It is synthesisable SystemVerilog. In the transistor benches it runs inside ngspice through d_cosim (rtl/sar_logic_cosim.sv packs its ports into one input and one output vector), in the model benches Icarus runs it inside the real-number model, and the stock OpenROAD flow takes it to a routed block on sky130hd.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 3.2 MHz, 16 cycles a conversion |
| rst_n | input | asynchronous, released through two flops |
| comp_p, comp_n | input | SR latch of the comparator, comp_p & ~comp_n is the decision (top_p above top_n) |
| sample | output | high while the bootstrapped switches track |
| connect | output | joins the comparator gates to the top plates |
| comp_enable | output | gated with clk into the comparator clock |
| down_p[8:0], down_n[8:0] | output | bottom plates of group i on vss while high |
| data[9:0] | output | offset binary, 512 at a zero input difference |
| valid | output | one clock period high in cycle 14 of every conversion but the first after reset |

## One conversion

```
cycle        15 |  0 |  1 |  2 |  3 |  4 |  5 | .. | 13 | 14 | 15 |
clk          _|‾‾|_|‾‾|_|‾‾|_|‾‾|_|‾‾|_|‾‾|_|‾‾|_ .. _|‾‾|_|‾‾|_|‾‾|_
sample       ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________________________________
connect      ________________________|‾‾‾‾‾‾‾‾‾‾‾‾ .. ‾‾‾|__________
comp clock                               |‾‾|   |‾‾| ..  |‾‾|
decision                                    b9     b8  ..    b0
down_p/n     (cleared in track)             g8     g7  ..  (none)
data, valid                                                  |‾‾‾‾|
```

- sample is high in cycles 0 to 2 (0.94 us of track) and falls at the rising edge that starts cycle 3. The top plates hold from there.
- connect and comp_enable rise at the falling edge of cycle 3, after the switches have opened, and fall at the falling edge of cycle 13.
- The comparator evaluates while clk is high in cycles 4 to 13. Each decision is stored at the falling edge of its cycle, and for the first nine the plate group of the higher side (group 8 first) goes down at that edge, a half period before the next evaluation.
- data and valid are loaded at the rising edge of cycle 14. valid stays low for the first conversion after reset, whose boost capacitors start empty.
- Reset holds sample low, so the converter stays in hold.

## Verification

| Bench | Tool | Checks | Result |
|---|---|---|---|
| logic_bench | Icarus, benches/logic_bench.sv around the real-number model | resets released at eight clock phases (1 ps from either edge and four drawn ones); no valid in the first conversion after reset; exactly one valid, one clock wide, in every later one; 40 repeated inputs still pulse valid with the same code; every code against a successive-approximation search written in the bench on the same inputs and parameters; ±0.8 and ±1.0 V give 1023 and 0; sample low while reset is held | failures = 0: 313 codes checked in 328 conversions over 8 resets |
| logic_reset | Icarus, benches/logic_reset.sv around rtl/sar_logic.sv | any X or Z on any output at any clock edge from the first one after reset is asserted, and sample high in reset | unknown_outputs = 0 |

logic_bench uses tests/cases/model_parameters_logic.txt: binary steps moved by 0.1 to 0.4 % and unequal between the sides, offsets of +2.1, -0.8, +1.3 and -2.7 mV across common mode, no noise. A swapped side, bit order or offset sign therefore changes codes.

The planted fault tests/faults/logic_valid_on_first_conversion.patch raises valid on the first conversion after reset. logic_bench fails on it once after each of the eight resets.

## Flow

flow/logic_flow.sh runs the stock OpenROAD flow (flow/config.mk) on sky130hd, then times the routed block at each corner in an OpenROAD run of its own with a 5 % derate (flow/logic_timing.tcl), and reads the route and power reports (flow/logic_figures.py). There is no Liberty at the converter's own corners, so the nearer slower and faster views were taken: ss at 1.44 V and -40 C, and ff at 1.95 V and -40 C. The comparator decision is given 100 ns after the rising edge and every output leaves 100 ns to the plate drivers and the array before the next rising edge (flow/constraint.sdc).

| Figure | Value | Limit |
|---|---|---|
| setup_slack_ns, worst of slow and fast | 19.06 | 0 |
| hold_slack_ns, worst of slow and fast | 0.163 | 0 |
| route_violations | 0 | 0 |
| antenna_violations | 0 | 0 |
| logic_power_slow_uw / logic_power_fast_uw at 3.2 MHz | 6.85 / 14.5 | reported |

These come from the logic_flow run of `signoff run signoff/sar_adc.toml`, 129 s of wall time with two threads. The setup figure is set by the 20 ns bound on rst_n into the synchroniser; the worst data path (comp_p into the falling-edge flop of down_n[0]) has 49.7 ns at slow. The hold figure is the synchroniser's reset removal at fast. The core is about 77 um by 77 um at 40 % utilisation.

The power is the total of the flow's final report (6_finish.rpt) at each view, with the timer's default activity: clk toggles twice a period, every input 0.1 times a period, and registers and gates pass activity on. The README's supply current row adds the larger figure, 14.5 uW or 7.4 uA at 1.95 V, beside the simulated current of the analog blocks, because the logic core draws nothing in ngspice.
