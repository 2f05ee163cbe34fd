# naicap_ctrl on the stock OpenROAD flow

naicap_ctrl (`rtl/naicap_ctrl.sv`) is placed and routed by the OpenROAD flow scripts installed under `FLOW_HOME` (default `/opt/orfs/flow`) on the ihp-sg13g2 platform. The flow repairs timing at its slow and fast corners (`CORNERS = slow fast`, the platform's `SLOW_LIB_FILES` and `FAST_LIB_FILES`). The script then times the routed design with OpenROAD at each corner alone, with the extracted parasitics, propagated clocks and a 5 % derate (late 1.05, early 0.95).

## Running it

Run the flow and the timing from the project's root:

```
make flow
```

This is the same script (`flow/run`) that the sign-off bench `flow` runs. It empties `build/flow`, runs the stages synth, floorplan, place, cts, route and finish one after another on two cores, and prints each stage as it ends. Everything it writes stays under `build/flow`. The routed gate netlist is copied to `build/flow/naicap_ctrl.v`, and the timing reports of each corner are in `build/flow/timing/CORNER`. Under signoff the bench works in a `flow` folder of its own run folder instead, because the channel benches that run beside it read the routed netlist from `build/flow`.

The script prints these figures:

| Figure | Meaning |
|---|---|
| `setup_slack_ns` | worst setup, recovery or max-delay slack over both corners |
| `hold_slack_ns` | worst hold or removal slack over both corners |
| `route_violations` | violations left by the detailed router, from its log and its final DRC report, which must agree |
| `core_area_um2`, `die_area_um2` | core and die area of the routed block |
| `cells` | standard cells without fill |
| `electrical_violations` | slew, capacitance and fanout violators at both corners |
| `setup_slack_CORNER_ns`, `hold_slack_CORNER_ns` | the same slacks at each corner |
| `sdo_setup_slack_ns`, `sdo_hold_slack_ns` | worst slack of the paths into SDO over both corners; a report without such a path fails |
| `wall_s`, `cpu_s` | wall time of the script and CPU time of its tools |

A failed stage, a missing or unreadable report, a slack line that cannot be read, or any problem that OpenSTA's `check_setup` reports makes the script exit with status 1 before it prints any figure.

## Constraints

The constraints are in `naicap_ctrl.sdc`. The serial interface runs in SPI mode 0. SDI is sampled on the rising edge of SCLK and changes around its falling edge, and SDO changes after the falling edge and is sampled by the host on the next rising edge. CSN is also a clock, and nothing else: its falling edge marks the start of a frame, and its rising edge judges the frame, latches a write and steps the Gray count of writes. The count and a change of the frame cross into the PHI1 domain through two flip-flops, and the codes in use cross back into the SDO register, so the serial clocks and PHI1 are declared asynchronous.

| Port | Requirement on the integrator |
|---|---|
| SCLK | at most 10 MHz (100 ns period) |
| SDI | may change from 10 ns before to 25 ns after each SCLK falling edge |
| CSN | falls at least 50 ns before the first SCLK rising edge of a frame and rises at least 50 ns after the last; high and low for at least 100 ns each |
| PHI1 | 100 kHz, high for 3.93 µs of each 10 µs |
| RSTN | asserted at any time, and released while no frame is under way |
| GAIN, OSIGN, OFS, RST | change within 1 µs of the PHI1 rising edge, into 50 fF each |
| SDO | valid within 25 ns of each SCLK falling edge, into 50 fF |

Every input is driven as by an sg13g2_buf_4. The clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. The paths from RSTN to every flip-flop are bounded at 5 ns and are not checked for hold, because RSTN is released through a synchroniser in the PHI1 domain and directly in the idle serial domain.

## Flow settings

The settings in `config.mk` work around known traps of the platform. The clock tree keeps the library's fanout limit of 8 (`CTS_CLUSTER_SIZE = 8`, `CTS_BUF_DISTANCE = 100`). The routing tracks of Metal1 to Metal5 are laid on the cells' grid (`make_tracks.tcl`), and global routing reserves 30 % of each layer (`fastroute.tcl`). Fill uses no decap cells and is placed before detailed routing (`pre_route.tcl`), so that the router's final DRC report covers the filled block. Timing repair after the tree runs in `post_cts.tcl`, which reads the SDC again with the tree built, so that the port budgets count from the propagated clocks. The pins are kept on the top and bottom edges, because on the left and right edges the rails' via stacks into the power ring crowd the Metal3 pin exits, and one spacing violation there held the detailed router for minutes.

The parasitics come from the flow's own extraction (`6_final.spef`, one set of rules), which is used at both corners.
