# SAR logic

rtl/sar_logic.sv is the converter's control: a 4-bit cycle counter on the rising edge, the decisions and plate controls on the falling edge, two-flop synchronisers for rst_n and cal_en, and the background offset calibration, which sets the comparator's trim from one extra decision at the end of each conversion. It is synthesisable SystemVerilog. In the transistor benches it runs inside ngspice through d_cosim. rtl/sar_logic_cosim.sv packs its ports into one input port and two output ports, the analog controls with the trim and then data with valid, because Icarus behind d_cosim stalls on a port wider than 32 bits. In the model benches Icarus runs it inside the real-number model, and the stock OpenROAD flow takes it to a routed block on sky130hd.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 3.2 MHz, 16 cycles a conversion |
| rst_n | input | asynchronous, released through two flops |
| cal_en | input | background offset calibration on while high; static, read through two flops |
| comp_p, comp_n | input | SR latch of the comparator, comp_p & ~comp_n is the decision (top_p above top_n) |
| sample | output | high while the bootstrapped switches track |
| connect | output | joins the comparator gates to the top plates |
| comp_enable | output | gated with clk into the comparator clock |
| down_p[8:0], down_n[8:0] | output | bottom plates of group i on vss while high |
| data[9:0] | output | offset binary, 512 at a zero input difference |
| valid | output | one clock period high in cycle 14 of every conversion but the first after reset and, with calibration on, the six of the trim search |
| trim[6:0] | output | comparator trim, 7'b1000000 (the middle code) in reset and while cal_en is low |

trim[6] is the sign and trim[5:0] a binary magnitude. We call the signed value s, +trim[5:0] with the sign high and -trim[5:0] with it low. A positive s moves the comparator's trip point up, toward a positive top_p - top_n. The logic never gives the code 7'b0000000, so s = 0 is always the middle code.

## One conversion

```
cycle        15 |  0 |  1 |  2 |  3 |  4 |  5 | .. | 13 | 14 | 15 |
clk          _|‾‾|_|‾‾|_|‾‾|_|‾‾|_|‾‾|_|‾‾|_|‾‾|_ .. _|‾‾|_|‾‾|_|‾‾|_
sample       ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________________________________
connect      ________________________|‾‾‾‾‾‾‾‾‾‾‾‾ .. ‾‾‾|__________
comp clock                               |‾‾|   |‾‾| ..  |‾‾|      |‾‾|
decision                                    b9     b8  ..    b0        cal
down_p/n     (cleared in track)             g8     g7  ..  (none)
data, valid                                                  |‾‾‾‾|
trim         =========================================================X==
```

- sample is high in cycles 0 to 2 (0.94 us of track) and falls at the rising edge that starts cycle 3. The top plates hold from there.
- connect and comp_enable rise at the falling edge of cycle 3, after the switches have opened, and fall at the falling edge of cycle 13.
- The comparator evaluates while clk is high in cycles 4 to 13. Each decision is stored at the falling edge of its cycle, and for the first nine the plate group of the higher side (group 8 first) goes down at that edge, a half period before the next evaluation.
- data and valid are loaded at the rising edge of cycle 14. valid stays low for the first conversion after reset, whose boost capacitors start empty.
- With calibration on, comp_enable rises again at the falling edge of cycle 14 and falls at the falling edge of cycle 15. The comparator clock is then high in the first half of cycle 15 while connect is low, so the gates are shorted and cut off from the plates near the common mode where the conversion ended (about 0.25 V). The decision (cal) is read at the falling edge of cycle 15 like any other. With calibration off there is no comparator clock in cycle 15.
- The trim changes only at the falling edge of cycle 15 (X), so it holds through every conversion's decisions.
- Reset holds sample low, so the converter stays in hold.

## Background offset calibration

A high cycle-15 decision means the shorted gates read above the trip point, so the trip point is too low and s must rise.

- **Search.** After the release of rst_n, or when cal_en rises, s starts at 0 and the cycle-15 decisions of the next six conversions move it by 32, 16, 8, 4, 2 and 1, up on a high decision and down on a low one. Without noise this ends within one step of the code nearest to cancelling the offset. Beyond the trim's range it ends on the rail.
- **valid during the search.** valid stays low for the six conversions whose decisions run before the search has ended, conversions 1 to 6 after reset. Conversion 7 gives the first code.
- **Tracking.** The logic then counts the cycle-15 decisions up and down. When the count reaches +THRESHOLD, s rises by one step (saturating at +63) and the count clears. At -THRESHOLD, s falls by one step (saturating at -63). THRESHOLD is 2. Without noise the trim alternates between the two codes on either side of zero offset, two conversions on each.
- **cal_en low.** At the next falling edge of cycle 15 the trim returns to the middle code and the search and count clear, so raising cal_en again starts a new search. cal_en passes two flops of its own first, so it may change at any time.

The search never crosses zero after its first step, because the steps that remain after a step of S add up to S - 1. The logic therefore works on sign and magnitude directly: the first decision sets the sign and bit 5, and each later one sets the next lower bit and keeps the bit above it only if s moved away from zero. The search then needs no adder, tracking needs only a 6-bit increment or decrement of the magnitude, and the trim register drives the comparator directly.

### Choice of the threshold

We chose THRESHOLD with the model at a comparator noise of 0.3 mV rms at the gates, which is 1.3 to 1.9 trim steps. At that noise the search's last steps of 4, 2 and 1 are often decided wrongly, and the search alone ends more than one step from the best code in 39 % of the runs at a 0.16 mV step and 28 % at 0.23 mV. Tracking must make up the rest within 16 conversions, and each step it takes needs at least THRESHOLD conversions. A larger threshold moves the trim less often but is slower to recover.

| THRESHOLD | Runs within one step by conversion 16 | Slowest run (conversion) | Settled conversions within one step | Trim moves per 100 conversions | Residual rms about its mean (mV) |
|---|---|---|---|---|---|
| 1 | 99.9 / 100 % | 17 / 14 | 80 / 86 % | 99.5 / 99.5 | 0.185 / 0.230 |
| 2 | 97.6 / 99.7 % | 33 / 19 | 93 / 96 % | 27.5 / 28.5 | 0.131 / 0.166 |
| 3 | 94.3 / 99.0 % | 34 / 20 | 97 / 99 % | 13.3 / 14.2 | 0.109 / 0.140 |
| 4 | 86.8 / 96.5 % | 35 / 27 | 98 / 99 % | 8.0 / 8.9 | 0.098 / 0.126 |
| 6 | 77.2 / 89.5 % | 39 / 37 | 99 / 99.7 % | 4.1 / 4.9 | 0.087 / 0.113 |

Each pair of figures is for a trim step of 0.16 / 0.23 mV. A run counts as within one step from the first conversion, the seventh or later, whose trim is within one step of the code nearest to cancelling the offset. The settled conversions are those from the 17th on. With THRESHOLD at 1 the loop is a bang-bang loop that moves the trim every conversion, which is the noise walking the trim. Its residual spread adds 0.19 to 0.23 mV rms at the gates to every conversion, nearly as much as the comparator's own noise. THRESHOLD 2 converges by conversion 16 in 97.6 % of the runs at the smallest step (99.0 % by conversion 17) and 99.7 % at the largest. It keeps the trim within one step in 93 to 96 % of the settled conversions and moves it about a quarter as often. At 3 and above, convergence at the smallest step falls below 95 %. The floor of the spread is the alternation between two codes that remains without noise, about half a step rms.

The mean residual is unbiased at every threshold. With THRESHOLD 2, over the 184 settled conversions of these runs, its rms across runs is 29 uV and its worst is 0.10 mV at 0.16 mV and 0.11 mV at 0.23 mV, which is the noise of the average. Over 4000 conversions with THRESHOLD 2, the worst mean of 20 runs is 14 uV at either step and the trim strays at most 4 steps from the best code.

At lower noise the same holds with more margin. With 0.19 mV of noise and a 0.15 mV step, 0.21 with 0.19 and 0.26 with 0.22 (20 draws each over 4000 conversions), THRESHOLD 2 came within one step of the best code by conversion 16 in every run, held it there in 96.5 to 97.3 % of the settled conversions, and left that band 12 to 15 times in 1000 conversions. No threshold keeps the trim inside the band for good while the noise exceeds a step: at THRESHOLD 8 it still left the band within 4000 conversions in 5 to 15 % of the runs, and 5 to 20 % of the runs were late by conversion 16.

The figures come from model/model_bench.sv with +cal_en=1 and +trims, run from a scratch script outside CI on 1000 draws of an offset and a noise seed. The offsets are ±8.8 mV, ±0.05 mV and 996 drawn uniformly over ±8.8 mV, each the same at the four common modes, and each draw was run at every threshold and both steps with the logic's THRESHOLD edited in a copy. The parameters were binary array steps, trim steps of 0.16 or 0.23 mV weighted 1 to 32, trim_negative and the trim_cm parameters at 1, noise_rms 0.3 mV and an array_c of 4.7 pF. Each run converted 200 times a 0 V input at 0.55 V common mode, so the gates end near 0.2 V, inside the flat part of both common-mode tables. The 4000-conversion figures at 0.3 mV come from 20 of the draws run again, and those at lower noise from 20 draws of their own.

## Verification

| Bench | Tool | Checks | Result |
|---|---|---|---|
| logic_bench | Icarus, benches/logic_bench.sv around the real-number model | eight runs with calibration off, released 1 ps from either clock edge and at four drawn phases; nine with it on, at drawn phases; no valid in the first conversion after reset or in the six of the trim search, exactly one valid, one clock wide, in every other; repeated inputs give the same code while the trim is unchanged; every code against a successive-approximation search written in the bench, with the trim shift, on the same inputs and parameters; ±0.8 and ±1.0 V give 1023 and 0; the comparator clock in cycles 4 to 13 with connect high and in cycle 15 with connect low only with calibration on; the trim changes only at the falling edge of cycle 15, holds the middle code with calibration off, ends the search within one step of the nearest code, equals it by conversion 16 and stays within one step after, or sits on the rail beyond the range; cal_en falling and rising again in one run; sample low while reset is held | failures = 0: 634 codes checked in 717 conversions over 17 resets, trim on the nearest code by conversion 9 of the search at the latest |
| logic_reset | Icarus, benches/logic_reset.sv around rtl/sar_logic.sv | any X or Z on any output, trim included, at any clock edge from the first one after reset is asserted, and sample high in reset; cal_en rises, falls and rises in the first run, and the second reset lands in the middle of a conversion during the trim search | unknown_outputs = 0 |

Both results are from `bash benches/logic_run.sh logic_bench` and `bash benches/logic_run.sh logic_reset`.

logic_bench uses tests/cases/model_parameters_logic.txt: binary steps moved by 0.1 to 0.4 % and unequal between the sides, offsets of +2.1, -0.8, +1.3 and -2.7 mV across common mode, trim steps of about 0.2 mV weighted 1 to 32 within 0.5 %, trim_negative 0.99, trim_cm parameters from 0.99 down to 0.96, and no noise. A swapped side, bit order, offset sign or trim sign therefore changes codes. Each calibrated run moves all four offsets alike so that the gates see +2.1, +0.05, -4.37, +7.93, -12.35, +12.3, +14.0, -13.5 or -6.0 mV. The first eight reach the nearest code, the ends of the range at s = 62 and -62, and both rails. The last run drops cal_en at the start of conversion 24 and raises it at the start of conversion 34. Its inputs keep the common mode at or below 0.59 V, so the gates end at or below 0.25 V, where the nearest code does not depend on the input.

| Planted fault | Change | logic_bench |
|---|---|---|
| tests/faults/logic_valid_on_first_conversion.patch | valid raised on the first conversion after reset | fails once after each of the eight uncalibrated resets |
| tests/faults/logic_calibration_count_inverted.patch | the tracking count runs against the decisions, the search untouched | fails in every calibrated run as the trim walks away toward a rail (229 failures) |

## Flow

flow/logic_flow.sh runs the stock OpenROAD flow (flow/config.mk) on sky130hd, then times the routed block at each corner in an OpenROAD run of its own with a 5 % derate (flow/logic_timing.tcl), and reads the route and power reports (flow/logic_figures.py). There is no Liberty at the converter's own corners, so the nearer slower and faster views were taken: ss at 1.44 V and -40 C, and ff at 1.95 V and -40 C. The comparator decision is given 100 ns after the rising edge and every output, trim included, leaves 100 ns to the plate drivers and the array before the next rising edge (flow/constraint.sdc). cal_en gets the same 20 ns wire bound as rst_n and no hold check, since each enters a synchroniser.

| Figure | Value | Limit |
|---|---|---|
| setup_slack_ns, worst of slow and fast | 18.00 | 0 |
| hold_slack_ns, worst of slow and fast | 0.160 | 0 |
| route_violations | 0 | 0 |
| antenna_violations | 0 | 0 |
| logic_power_slow_uw / logic_power_fast_uw at 3.2 MHz | 9.72 / 20.3 | reported |

These come from `bash flow/logic_flow.sh`, 146 s of wall time with two threads. The setup figure is set by the 20 ns bound on cal_en into its synchroniser at slow. The worst data path, comp_n into the falling-edge flop of trim[4], has 42.9 ns at slow. The hold figure is the second flop of the cal_en synchroniser at fast.

Synthesis gives 368 cells (3686 um2) with 64 flops, against 195 cells (2422 um2) with 48 flops before the calibration. The routed block holds 524 cells, 108 of them taps and 45 timing-repair buffers, and fill cells besides. At 40 % utilisation its die is 104 um by 104 um (10815 um2).

The power is the total of the flow's final report (6_finish.rpt) at each view, with the timer's default activity: clk toggles twice a period, every input 0.1 times a period, and registers and gates pass activity on. The larger figure, 20.3 uW or 10.4 uA at 1.95 V, is what the supply current adds beside the simulated current of the analog blocks, because the logic core draws nothing in ngspice.
