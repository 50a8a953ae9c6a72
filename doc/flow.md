## Logic flow

The logic (`rtl/`, top `aucbidi_logic`) goes through the kit's stock OpenROAD flow (ORFS) on asap7, from synthesis to the routed layout and its final report. The design configuration is `flow/config.mk` with the constraints in `flow/constraint.sdc`. Bench `flow` (`python3 -m aucbidi.flow_bench`) runs `make` in `$FLOW_HOME` with `WORK_HOME` in its run folder, so nothing is written into the flow's own tree, and reads every figure from the flow's logs. You run it with `make flow`, which calls `signoff sim signoff/aucbidi.toml flow`.

Synthesis maps to the slow Liberty (`CORNER = WC`). Placement, the clock tree, routing and the final report then time the logic at two library corners in one session (`CORNERS = slow fast`, the SS NLDM view at 0.63 V and 100 °C and the FF view at 0.77 V and 0 °C). These are the kit's library corners, not the IP's (0.7 V ±5 %, -40 to 125 °C), and the flow rows judge the logic at them. The logic uses the kit's low-threshold cells, as the analog blocks use the low-threshold devices. Adders keep the flow's Kogge-Stone carry map, because the platform's half-adder map ripples the 32-bit PRBS error counters past 2 ns (`doc/failures/flow-adder-map.rst`).

| Port | Clock | Period | Drives |
|---|---|---|---|
| `clk_word` | `clk_word` | 1000 ps (1 GHz) | registers, sequencer, calibration loops, PRBS, both gearboxes' word side |
| `clk_ser` | `clk_ser` | 500 ps (2 GHz) | transmit gearbox output `tx_d`, detector samples `det` |
| `clk_rx` | `clk_rx` | 500 ps (2 GHz) | receive gearbox input `rx_d` and its FIFO write side |

Every clock named for the logic has its own port. `clk_word` and `clk_ser` come from one source, so their crossings in the transmit gearbox and the detector capture are timed as synchronous. `clk_rx` follows the far end's forwarded clock. Its crossing into `clk_word` passes a Gray-coded pointer through two flip-flops, and every entry is read only after the pointer has passed, so the crossing is bounded to one receive period (`set_max_delay -ignore_clock_latency`) and has no hold check. The reset input `rst_n` is asynchronous and is released through one synchroniser in each clock domain.

Each port has a fifth of its clock's period outside the logic, input and output alike. The budgets count from the clock's mean arrival at its registers, so the flow reads the constraints again once the tree is built (`SKIP_CTS_REPAIR_TIMING = 1`, `flow/post_cts.tcl`) and repairs timing then. A derate of 5 %, early and late, applies to cell and net delays on data and clock paths.

### Reading the figures

The final report session runs `flow/corner_report.tcl` after the flow's own metrics, with the parasitics that OpenRCX extracted from the routed layout. It prints the time unit, the clock table of `report_clock_properties`, and the worst setup and hold slack at each library corner over every path group (recovery and removal included). The derate is measured rather than restated: the worst register-to-register path of each check is timed with the derate in force and again with it removed, and the ratio of the two data arrivals gives the late and the early derate. The bench reports the smaller of the two.

`violations` adds the detailed router's count after its last iteration to the nets that the final antenna check flags. The bench exits non-zero when the flow stops, when a log or a figure is missing or cannot be parsed, or when a clock's period in the flow differs from the table above. `tests/test_flow.py` holds its parsing to typed-in report excerpts in `tests/cases/flow/`.

### Results

Bench `flow` of `signoff sim signoff/aucbidi.toml flow --out build/flow-sim`, on the RTL of commit 096ce05, run on three threads while other simulations shared the machine. The figures come from the flow's own timing of the routed layout, with the parasitics that OpenRCX extracted.

| Figure | Value | Limit | Status |
|---|---|---|---|
| `violations` (DRC after routing plus antenna nets) | 0 | 0 | met |
| `setup_slack_slow_ns` | 0.029 | 0 or more | met |
| `setup_slack_fast_ns` | 0.2619 | 0 or more | met |
| `hold_slack_slow_ns` | 0.0362 | 0 or more | met |
| `hold_slack_fast_ns` | 0.0162 | 0 or more | met |
| `derate_pct`, measured | 5.0 | 5 or more | met |
| Periods read from the flow, `clk_word`, `clk_ser`, `clk_rx` (ns) | 1, 0.5, 0.5 | | |
| Cells after synthesis | 29,277 (3,935 um2) | | |
| Core utilisation after floorplan | 46 % | | |

| Stage | Wall time |
|---|---|
| synthesis | 2 min 26 s |
| floorplan | 1 min 34 s |
| placement | 7 min 4 s |
| clock tree and its repair | 1 min 44 s |
| global routing and its repair | 11 min 51 s |
| detailed routing (7,678 violations after the first pass, 519 after the second, 0 at the end) | 55 min 46 s |
| final report | 1 min 51 s |
| whole bench | 83 min wall, 145 CPU minutes |

The bench takes almost three times CI's aim of 30 minutes, and it allows 180. The layout fault `layout_derate_per_mille` types the derate as 0.995 and 1.005. On the synthesised netlist (outside the flow, in one OpenSTA session at both corners with the same report script) the measured derate reads 5.0 % with the committed constraints and 0.5 % with the fault, below the row's limit of 5 %. A second whole flow run with the fault was not made, so the fault has not yet been run as CI would run it.

The clean-clone `.ci/run` of commit 58aa84a ran the bench on the logic of that release (with the guard listens and the restart quiet) on eight threads in 40 minutes (157 CPU minutes): 0 violations, setup slack 0.029 / 0.248 ns and hold slack 0.044 / 0.022 ns at slow / fast, and a measured derate of 5.0 %.
