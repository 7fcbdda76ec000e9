# nilshape_ctrl through the stock OpenROAD flow

The logic_flow bench (`python3 -m flow.run`) takes rtl/nilshape_ctrl.sv through OpenROAD-flow-scripts from $FLOW_HOME with the ihp-sg13g2 platform, from synthesis to the filled and routed database. Everything it writes goes to $SIGNOFF_DIR/flow, and it calls the flow's `make finish` with its own WORK_HOME, so nothing lands in $FLOW_HOME or in the repository. Synthesis (yosys with the slang front end) gives 199 cells, 48 of them flip-flops. After placement, the clock tree and timing repair there are 292 instances without the fill.

We then time the final database (6_final.odb with the flow's OpenRCX parasitics, 6_final.spef) in OpenROAD's OpenSTA, one Liberty corner loaded at a time, with flow/constraint.sdc as written. The bench prints the worse setup and hold slack of the two corners and the router's last violation count from its log.

## Settings

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | The RTL is SystemVerilog |
| ABC_CLOCK_PERIOD_IN_PS | 31250 | The platform looks for a `clk_period` line in the SDC, which ours does not have |
| CORNERS | slow fast | The flow repairs only the corners it is given |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell slow 1.08 V 125 C, fast 1.32 V -40 C | |
| HOLD_SLACK_MARGIN | 0.1 ns | Hold is repaired with some margin above zero |
| DIE_AREA, CORE_AREA | 155 um square, core 120 um square | The power ring needs a core of 100 um or more, so the core is far larger than the 4,500 um² of cells |
| MAKE_TRACKS | flow/make_tracks.tcl | Metal1 to Metal5 on pitches of 0.48 um in x and 0.42 um in y, because the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | Layer adjustment 0.3 in place of the platform's 0.05 |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the clock tree too |
| CTS_BUF_DISTANCE | 100 um | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | No decap cells in the fill |
| NUM_CORES | 2 | Our share of the machine |

The flow's `make lvs` fails as installed and is not called.

## Constraints

The clock is 31.25 ns (32 MHz) on CLK, and every delay carries a 5% derate (`set_timing_derate` early 0.95, late 1.05). The derate reaches every stage of the flow, since OpenROAD writes it into each stage's SDC.

| Port | Constraint | Reason |
|---|---|---|
| DEC | input delay 12 ns after the rising edge | The comparator is given 12 ns to resolve, and its decision is registered on the falling edge 3.6 ns later |
| RST_N | false path | Asynchronous, released through the two-stage synchroniser |
| UP, DN | output delay 14 ns | The DAC moves on the falling edge and has 14 ns to settle before the next comparator clock, so the logic may take at most 1.625 ns from the falling edge |
| other outputs | output delay 6.25 ns (20% of the period) | |
| every output | load 10 fF | a kit buffer (sg13g2_buf_2, 2.5 fF) at the analog top and its wire |
| DEC, RST_N | driven by sg13g2_buf_2 | |

Note that a failing UP or DN output path is a real finding for the converter, because the DAC settling budget assumes it.

## Results

Run: the logic_flow bench through `signoff sim` at tt on a scratch copy of signoff/nilshape.toml, on the routed layout with extracted parasitics.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow, 1.08 V, 125 C | 0.578 ns | 0.272 ns |
| fast, 1.32 V, -40 C | 1.182 ns | 0.114 ns |

The router left no violations (57 after its first pass, then 7, 9 and 0). The worst setup path is UP at the slow corner, which reaches its port 1.05 ns after the falling edge against the 1.625 ns allowed. The worst hold path is the synchroniser's second stage at the fast corner, two flip-flops back to back. Without the derate the same database gives 0.628 ns and 0.128 ns.

The whole bench took 66 s of wall time and 77 s of CPU (flow and both timing runs), and 76 s and 88 s in a second run with the same figures on a busier machine. Detailed routing is the longest step, at 18 to 27 s.

## What went wrong on the way

Nothing in the flow failed. The traps known on this machine for the stock flow and ihp-sg13g2 (the fanout limit in the clock tree, the tracks, the fill without decap cells and the size of the core) were set from the first run, and that run routed clean with positive slack at both corners. The final report's extraction writes and removes a scratch file in the working directory, so the bench runs make from its own folder under $SIGNOFF_DIR.

The bench does not run KLayout DRC or LVS on the flow's GDS, and no row reads the flow's power or IR-drop reports.

The bench also prints the total power of the flow's report_power at each corner (logic_power_slow
and logic_power_fast, in uW), 99 and 150 uW. That is an estimate at the flow's default switching
activity, not at the frame's, and two thirds of it is the internal power of the flip-flops.
