# Logic flow

The ready logic (rtl/seq.sv, module seq) is small: 10 registers and a few tens of gates on vddd. We take it
through the stock OpenROAD-flow-scripts flow of ihp-sg13g2 with `flow/run.sh` (or `make flow`), and
the sign-off bench `flow` in signoff/sampler.toml runs the same script for the rows logic_setup_slack,
logic_hold_slack and logic_route.

## What the script does

1. It empties build/flow and runs `make -f $FLOW_HOME/Makefile` with flow/config.mk, with WORK_HOME set
   to build/flow. Logs, reports and results all go there, and nothing is written into $FLOW_HOME. The
   make output is in build/flow/flow.log.
2. It runs the kit's KLayout DRC (run_drc.py of the PDK) on the final GDS, with the kit's antenna rules
   added. Its log is build/flow/drc.log and its markers are in build/flow/drc/.
3. It reads the flow's metrics and the DRC report and prints three figures:

| figure | source |
|---|---|
| setup_slack_ns | worst setup slack of the final report (6_report.json), both corners in one session, RCX parasitics of the routed block, 5% derate |
| hold_slack_ns | worst hold slack from the same report |
| violations | detailed router's DRC count, plus nets that fail check_antennas after routing (both from 5_2_route.json), plus the markers of the kit's DRC |

The script exits non-zero and prints no figure when make fails, when the DRC run fails, or when a
report is missing or holds no number. The kit's DRC exits 1 when it finds markers, so that exit is
accepted only when the report holds markers too.

The flow's own `make lvs` fails as installed on this machine, so the script does not call it and the
logic has no LVS result.

## Settings

The configuration is flow/config.mk, with two small Tcl files beside it for the tracks and the global
router.

| variable | value | note |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | read_slang, built into Yosys, reads the SystemVerilog |
| CORNERS | slow fast | sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired to this margin at both corners |
| DIE_AREA, CORE_AREA | 140 x 140 um, core 100 x 100 um | the power ring needs a core of 100 um or more |
| PLACE_DENSITY | 0.3 | |
| MAKE_TRACKS | flow/tracks.tcl | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the clock tree too |
| CTS_BUF_DISTANCE | 100 um | |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells, which break rule M1.b |
| USE_FILL | 1 | the flow's metal fill |
| NUM_CORES | 2 | |
| OR_SEED | 1 | |

## Constraints

flow/seq.sdc holds the timing.

| item | value |
|---|---|
| clk | 62.5 ns (16 MHz), 0.25 ns uncertainty |
| mode, ready | output delay 12.5 ns (max) and 0 (min), 20 fF load |
| en, fast, ok | asynchronous: no input delay, paths into the registers are false |
| en, fast, ok to ready | 5 ns, pin to pin |
| inputs | driven by sg13g2_buf_1 |
| derate | 0.95 early, 1.05 late, on every delay |

The false paths need a word. fast reaches only the first stage of its synchroniser and, while the
sampler wakes, the mode output through a multiplexer (timed as an ordinary path from an input with no
delay). en and ok reach only the asynchronous clears, through their AND. At the clears' release every
register except the first stages of the two synchronisers loads the value it was cleared to, so a
recovery miss there changes nothing, and the first stages are the synchronisers' own business.

The 5 ns bound on ready covers the combinational path that drops ready while the fast pin differs from
the counted mode. OpenSTA subtracts ready's output delay from a max delay, so the SDC writes the bound as
5 ns plus that delay to keep it from pin to pin. As an example, the worst path (fast through its input
buffer, an XNOR with mode, the AND3 and the output buffer) takes 0.75 ns at the slow corner.

## Results

The flow bench in CI's run of 9a486c2 (this 8-core machine), on seq with its ok input and mode output,
read setup slack 3.917 ns, hold slack 0.107 ns and 0 violations (rows logic_setup_slack,
logic_hold_slack and logic_route, all met). The tables below are from the earlier seq, without ok and
mode, and were not made again.

One run of `signoff sim signoff/sampler.toml flow --corner tt` on the branch from main at 5c72457.
The figures come from the routed logic (the flow's final step, with RCX parasitics).

| figure | value | row |
|---|---|---|
| setup_slack_ns | 4.001 | logic_setup_slack, at least 0: met |
| hold_slack_ns | 0.106 | logic_hold_slack, at least 0: met |
| violations | 0 (router 0, check_antennas 0, kit DRC 0) | logic_route, at most 0: met |

Each corner alone, from an OpenROAD session on 6_final.odb with 6_final.spef and 6_final.sdc:

| corner | setup slack | worst setup path | hold slack | worst hold path |
|---|---|---|---|---|
| slow | 4.00 ns | fast to ready | 0.60 ns | en_sync[0] to en_sync[1] |
| fast | 4.45 ns | fast to ready | 0.11 ns | en_sync[0] to en_sync[1] |

Between registers the setup slack is 59.4 ns at the slow corner. The routed block has 47 cells (9 registers, 19
gates, 3 clock buffers, 1 clock inverter and 15 buffers from repair, of which 11 are hold buffers), with
909 um2 of cells in the 9,435 um2 core.

The whole script took 141 s on this machine: about 95 s for the flow with NUM_CORES = 2, and about 45 s
for the kit's DRC, which runs on one core.

## What was not run

- `make lvs`, because it fails as installed on this machine.
- The kit's density rules, which are judged on the finished die. A run with them reported only
  density: the block as a whole against each layer's minimum (Metal1 at 8.75% against 35%, for
  example).
- The kit's extra rules (sg13g2_maximal), which the kit marks as not verified and which alone take
  about 100 s. One run with them and without density, in the same session, found no marker.
- The flow's own `make drc`, whose smaller deck reports the same density rules and has no switch for
  them in the make target.
