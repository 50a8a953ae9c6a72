## Logic flow

The logic (`rtl/`, top `aucbidi_logic`) goes through the kit's stock OpenROAD flow (ORFS) on asap7, from synthesis to the routed layout and its final report. The design configuration is `flow/config.mk` with the constraints in `flow/constraint.sdc`. Bench `flow` (`python3 -m aucbidi.flow_bench`) runs `make` in `$FLOW_HOME` with `WORK_HOME` in its run folder, so nothing is written into the flow's own tree, and reads every figure from the flow's logs. You run it with `make flow`, which calls `signoff sim signoff/aucbidi.toml flow`.

Synthesis maps to the slow Liberty (`CORNER = WC`). Placement, the clock tree, routing and the final report then time the logic at two library corners in one session (`CORNERS = slow fast`, the SS NLDM view at 0.63 V and 100 °C and the FF view at 0.77 V and 0 °C). These are the kit's library corners, not the IP's (0.7 V ±5 %, -40 to 125 °C), and the flow rows judge the logic at them. The logic uses the kit's low-threshold cells, as the analog blocks use the low-threshold devices. Adders take yosys's own Brent-Kung carry map. The platform's half-adder map ripples a 32-bit counter past 2 ns (failure note "Flow counters through the platform's adder map"), and the flow's Kogge-Stone map takes about 430 more cells than the Brent-Kung map for the same logic.

| Port | Clock | Period | Drives |
|---|---|---|---|
| `clk_word` | `clk_word` | 1000 ps (1 GHz) | registers, sequencer, calibration loops, PRBS, both gearboxes' word side |
| `clk_ser` | `clk_ser` | 500 ps (2 GHz) | transmit gearbox output `tx_d`, detector samples `det` |
| `clk_rx` | `clk_rx` | 500 ps (2 GHz) | receive gearbox input `rx_d` and its FIFO write side |

Every clock named for the logic has its own port. `clk_word` and `clk_ser` come from one source, so their crossings in the transmit gearbox and the detector capture are timed as synchronous. `clk_rx` follows the far end's forwarded clock. The receive FIFO's write pointer is Gray-coded and crosses into two `clk_ser` flip-flops, and each of its three entries is read at least one word after it was written. Both crossings out of `clk_rx` (into `clk_ser` and `clk_word`) are therefore bounded to one receive period (`set_max_delay -ignore_clock_latency`) and have no hold check. The reset input `rst_n` is asynchronous and is released through one synchroniser in each clock domain.

Each port has a fifth of its clock's period outside the logic, input and output alike. The budgets count from the clock's mean arrival at its registers, so the flow reads the constraints again once the tree is built (`SKIP_CTS_REPAIR_TIMING = 1`, `flow/post_cts.tcl`) and repairs timing then. A derate of 5 %, early and late, applies to cell and net delays on data and clock paths.

### Reading the figures

The final report session ends with `flow/corner_report.tcl`, run with the parasitics that OpenRCX extracted from the routed layout. It prints the time unit, the clock table of `report_clock_properties`, and the worst setup and hold slack at each library corner over every path group (recovery and removal included). The derate is measured rather than restated: the worst register-to-register path of each check is timed with the derate in force and again with it removed, and the ratio of the two data arrivals gives the late and the early derate. The bench reports the smaller of the two.

`violations` adds the detailed router's count after its last iteration to the nets that the final antenna check flags. `cells` is the cell count of the flattened netlist in the synthesis statistics. `wall_minutes` is the time from the start of `make` to its end, and `cpu_minutes` the user and system time of every process that the flow ran, as the kernel counts it for the bench's finished children. The bench exits non-zero when the flow stops, when a log or a figure is missing or cannot be parsed, or when a clock's period in the flow differs from the table above. `tests/test_flow.py` holds its parsing to typed-in report excerpts in `tests/cases/flow/`.

### Run time

Detailed routing takes most of the run, and its time grows with the cells and with their density, so the configuration keeps both low.

| Setting | Value | Effect |
|---|---|---|
| `CORE_UTILIZATION` | 30 % | room for the router between the cells |
| `PLACE_DENSITY` | 0.45 | cells spread over most of the core |
| `GPL_ROUTABILITY_DRIVEN` | 0 | no congestion passes in global placement, since nothing is congested |
| `SKIP_REPORT_METRICS` | 1 | no metric reports after each stage, since the bench reads its own corner report |
| `NUM_CORES` | the machine's cores | threads of placement and routing, set by the bench |

### Results

Bench `flow`, run through `signoff sim signoff/aucbidi.toml flow` on commit 8025a41, on the routed layout, on four threads while other simulations shared the machine (load average about 5 on 8 cores). The figures come from the flow's own timing of the routed layout, with the parasitics that OpenRCX extracted.

| Figure | Value | Limit | Status |
|---|---|---|---|
| `violations` (DRC after routing plus antenna nets) | 0 | 0 | met |
| `setup_slack_slow_ns` | 0.0235 | 0 or more | met |
| `setup_slack_fast_ns` | 0.179 | 0 or more | met |
| `hold_slack_slow_ns` | 0.0358 | 0 or more | met |
| `hold_slack_fast_ns` | 0.0168 | 0 or more | met |
| `derate_pct`, measured | 5.0 | 5 or more | met |
| Periods read from the flow, `clk_word`, `clk_ser`, `clk_rx` (ns) | 1, 0.5, 0.5 | | |
| `cells` after synthesis | 16,014 (2,047 um2) | | |
| Core utilisation after floorplan | 30.1 % | | |
| `wall_minutes` | 33.3 | 15 (aim) | missed |
| `cpu_minutes` | 106.9 | 60 (aim) | missed |

| Stage | Wall time |
|---|---|
| synthesis | 1 min 22 s |
| floorplan | 33 s |
| placement | 1 min 53 s |
| clock tree and its repair | 38 s |
| global routing, its pin access (1 min 42 s) and repair | 2 min 39 s |
| detailed routing (4,056 violations after the first pass, then 307, 124, 1 and 0) | 23 min 37 s |
| fill and final report | 1 min 52 s |

Detailed routing still takes most of the run. Its first pass alone took 7 min 51 s of wall time and 30 CPU minutes, so the run misses the aim of 15 minutes and 60 CPU minutes (failure note "Flow run time"). The layout fault `layout_derate_per_mille` types the derate as 0.995 and 1.005. In the clean-clone `.ci/run` of commit c004da9 the bench, on eight threads, gave the figures of the table above in 32.6 minutes and 119.7 CPU minutes, and its run with the fault measured a derate of 0.5 %, so `flow_derate` failed as it must, in 25.7 minutes and 121.1 CPU minutes.
