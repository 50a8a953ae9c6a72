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

The final report session ends with `flow/corner_report.tcl`, run with the parasitics that OpenRCX extracted from the routed layout, and the session stops there, so the flow draws no layout images. It prints the time unit, the clock table of `report_clock_properties`, and the worst setup and hold slack at each library corner over every path group (recovery and removal included). The derate is measured rather than restated: the worst register-to-register path of each check is timed with the derate in force and again with it removed, and the ratio of the two data arrivals gives the late and the early derate. The bench reports the smaller of the two.

`violations` adds the detailed router's count after its last iteration to the nets that the final antenna check flags. `cells` is the cell count of the flattened netlist in the synthesis statistics. `wall_minutes` is the time from the start of `make` to its end, and `cpu_minutes` the user and system time of every process that the flow ran, as the kernel counts it for the bench's finished children. The bench exits non-zero when the flow stops, when a log or a figure is missing or cannot be parsed, or when a clock's period in the flow differs from the table above. The bench also prints the wall and CPU time of every stage from the timing line that the flow appends to each stage log, and a log without that line stops it as well. `tests/test_flow.py` holds its parsing to typed-in report excerpts in `tests/cases/flow/`.

### Run time

Detailed routing takes most of the run. Its first pass costs about the same CPU time on any thread count, and the violations it leaves decide how long the later passes take. The configuration therefore keeps the cells spread and the signal wires away from the pin layer, and it drops the work whose results the bench does not read.

| Setting | Value | Effect |
|---|---|---|
| `CORE_UTILIZATION` | 30 % | room for the router between the cells |
| `PLACE_DENSITY` | 0.45 | cells spread over most of the core |
| `GPL_ROUTABILITY_DRIVEN` | 0 | no congestion passes in global placement, since nothing is congested |
| `PRE_GLOBAL_ROUTE_TCL` | `flow/global_route.tcl` | global routing derates M2 by 70 % and M3 by 40 %, so about half of the M2 wiring moves to M4 |
| `DETAILED_ROUTE_ARGS` | `-no_pin_access` with the flow's usual iteration limit | detailed routing reuses the access points of global routing |
| `PWR_NETS_VOLTAGES`, `GND_NETS_VOLTAGES` | empty | no IR drop analysis in the final report |
| `SKIP_REPORT_METRICS` | 1 | no metric reports after each stage, since the bench reads its own corner report |
| `NUM_CORES` | 4 | threads of placement and routing, set by the bench |

Global placement stays timing-driven. In a trial without it, at a density of 0.35, the clock-tree repair took four times as long and left a hold violation on the detector capture. The bench takes every core. In CI the layout fault runs the flow a second time after every simulation of the specification's rows has ended, when it shares the machine only with short benches, and on eight threads the clean-clone `.ci/run` of commit ef33360 ran the flow in 26.5 minutes (103.2 CPU minutes) beside the other benches and in 24.2 minutes (107.5 CPU minutes) in the fault stage, against 38.1 minutes on four threads in the run below. You can set another count for a run of your own with `python3 -m aucbidi.flow_bench --threads N`. The trials behind these settings are in the failure note "Flow run time".

### Results

Bench `flow`, run through `signoff sim signoff/aucbidi.toml flow` on commit 3ad2678 (the logic of commit b8f78cc), on four threads while other simulations shared the machine (load average between 5 and 13 on 8 cores). The figures come from the flow's own timing of the routed layout, with the parasitics that OpenRCX extracted.

| Figure | Value | Limit | Status |
|---|---|---|---|
| `violations` (DRC after routing plus antenna nets) | 0 | 0 | met |
| `setup_slack_slow_ns` | 0.0264 | 0 or more | met |
| `setup_slack_fast_ns` | 0.1799 | 0 or more | met |
| `hold_slack_slow_ns` | 0.041 | 0 or more | met |
| `hold_slack_fast_ns` | 0.0164 | 0 or more | met |
| `derate_pct`, measured | 5.0 | 5 or more | met |
| Periods read from the flow, `clk_word`, `clk_ser`, `clk_rx` (ns) | 1, 0.5, 0.5 | | |
| `cells` after synthesis | 13,781 (1,849 um2) | | |
| Core utilisation after floorplan | 30.1 % | | |
| `threads` | 4 | | |
| `wall_minutes` | 38.1 | 15 (aim) | missed |
| `cpu_minutes` | 103.5 | 60 (aim) | missed |

| Stage | Wall time | CPU time |
|---|---|---|
| synthesis | 1 min 32 s | 1 min 28 s |
| floorplan | 1 min 1 s | 1 min 3 s |
| placement (timing-driven global placement 1 min 50 s) | 3 min 22 s | 4 min 21 s |
| clock tree and its repair | 46 s | 1 min |
| global routing, its pin access (2 min 53 s) and repair | 3 min 52 s | 8 min 31 s |
| detailed routing | 26 min 4 s | 85 min 17 s |
| fill and final report | 54 s | 1 min 10 s |

| Detailed-routing pass | Violations after it | CPU time | Wall time |
|---|---|---|---|
| 1 | 2,646 | 29 min 8 s | 9 min 2 s |
| 2 | 264 | 36 min 40 s | 11 min 2 s |
| 3 | 100 | 11 min 7 s | 3 min 9 s |
| 4 | 3 | 1 min 58 s | 50 s |
| 5 | 3 | 4 s | 4 s |
| 6 | 0 | 4 min 56 s | 1 min 17 s |

Detailed routing still takes most of the run, so the run misses the aim of 15 minutes and 60 CPU minutes (failure note "Flow run time"). Its second pass took more CPU time than the first, and as much as in the CI run, where it started from 4,056 violations rather than 2,646. Its cost therefore follows the cells rather than the violations, and the first two passes alone take more than the whole aim. The clean-clone `.ci/run` of commit c004da9, before these settings, ran 16,014 cells in 32.6 minutes and 119.7 CPU minutes on eight threads. The layout fault `layout_derate_per_mille` types the derate as 0.995 and 1.005. In that CI run the bench measured a derate of 0.5 % with the fault, so `flow_derate` failed as it must. The fault still applies to the present constraints, which these settings left unchanged, and it was not run again.
