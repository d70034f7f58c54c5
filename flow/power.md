# crudac_logic power at 50 MHz

## 1. Clock gating

Every register of crudac_logic is clocked through one of the kit's
integrated clock gates (sky130_fd_sc_hd__dlclkp_1) and only on an edge that
writes it. The gates and what they clock are listed below.

| gate | enable | clocks |
|---|---|---|
| load_gate | code_load | input register, 10 flip-flops |
| update_gate | update | DAC register, 47 flip-flops |
| read_gate | knot_re | read-back register, 8 flip-flops |
| store_gate | knot_we | the 33 knot gates |
| store[i].knot_gate | knot_addr = i | knot i, 8 flip-flops |

The free-running clock therefore reaches four gates. The decode and the
interpolation see the code pins only while code_load is high and the input
register otherwise, and the read mux sees knot_addr only while knot_re is
high. The routed timing checks the enable of every gate against its clock at
both corners with the 5 % derate, and the flow bench prints the worst of
these slacks as gate_setup_slack_ns and gate_hold_slack_ns. The clock tree
is built of clkbuf_4 alone, because the latency balancing places its delay
buffers on the free-running branch, where a clkbuf_16 draws about four times
the power.

## 2. Activities of the host's use

The power figure (power_uw) is taken on the routed netlist at tt_025C_1v80
with the kit's nominal extraction rules, at the constraint's 20 ns clock,
with the input activities below. Activity is in transitions per clock cycle
and duty is the fraction of time high. They describe a host that updates the
code at most once a microsecond and writes and reads the knots only at
start-up. Every code bit is taken to change on each load, which is the worst
case for a code that moves only with its load. The routed power script sets
them with set_power_activity, fails if an input port has none, and the flow
bench prints them beside the figure.

| input | activity | duty | use |
|---|---|---|---|
| rst_n | 0 | 1 | released |
| code_load, update | 0.04 | 0.02 | high one cycle in 50 |
| code | 0.02 | 0.5 | every bit changes with its load |
| knot_we, knot_re | 0 | 0 | start-up only |
| knot_addr, knot_data | 0 | 0.5 | static in use |
| pd | 0 | 0 | operating |

## 3. Results

The power before and after is compared below. Run CI-16 is the logic
before clock gating with every input but rst_n at an activity of 0.1 and a
duty of 0.5, whose split the design review gives to 10 uW (finding 48).
Run LP-3 is `signoff sim` of the flow bench through a configuration that
includes only the project's own, on the work tree of commit ba43f68 with
this logic. The middle column is
LP-3's routed netlist and typical extraction under CI-16's activities, read
in a separate OpenSTA session, and shows what the gating and the isolation
save on their own.

| power, uW | CI-16, old logic, old activities | LP-3 netlist, old activities | LP-3, host's use |
|---|---|---|---|
| combinational | 1730 | 1421 | 361.3 |
| sequential | 840 | 116 | 9.8 |
| clock | 740 | 161 | 53.4 |
| total | 3312 | 1698 | 424.5 |

With the host's use, the largest share is OpenSTA's estimate for the
interpolation's adders and multiplier, about 164 uW in their exclusive-OR
and majority cells alone. Its propagation takes the inputs of each gate as
independent, so it adds the activities of inputs that in fact change
together on a load.

LP-3 routed with no DRC or antenna violation. Its timing is listed below.

| figure | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| setup slack | 1.468 ns | 11.215 ns |
| hold slack | 0.939 ns | 0.299 ns |
| clock gate enable, setup slack | 13.243 ns | 15.216 ns |
| clock gate enable, hold slack | 3.140 ns | 3.681 ns |

Two earlier runs of the flow bench on the same work tree set the clock
structure. In run LP-1 each knot gate hung from the free-running clock,
which then fed 36 gates through five clkbuf_16 (507.7 uW, 165.4 uW of it
clock). In run LP-2 the knot gates hung from store_gate, and the latency
balancing added eight clkbuf_16 delay buffers on the free-running branch
(501.5 uW, 126.8 uW of it clock). LP-3 is LP-2 with a tree of clkbuf_4.
