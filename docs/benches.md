# How a bench is written (read before adding one)

Each lab is `labs/labN_name/` with `xschem/` (the block `<block>.sch/.sym`, kit devices only),
`cace/<block>.yaml` (the CACE 5.x datasheet), `cace/templates/<block>_tb-<analysis>.sch` (benches,
xschem schematics with CACE{...} substitutions), optional `cace/scripts/*.py`, and a README generated
from the datasheet.

## Template rules
- In .sch files xschem needs braces inside properties escaped: write `CACE\{corner\}` (as CACE's own
  templates do); in .spice templates `CACE{corner}`. The runner accepts both.
- Inside the code block's value="..." do not use double quotes: `echo $&a $&b > file` works unquoted.
- The corner include also ties the substrate: `.global sub!` + `Vsub_tie sub! 0 0` (kit symbols put the rppd
  body and the inductor's B pin on `sub!`).
- The bench instantiates the block by its symbol (`<block>.sym`). As CACE does, the runner netlists the block on
  its own (`top_is_subckt`) and gives the bench a primitive copy of the symbol, so the bench must bring the block in
  with `.include CACE{DUT_path}` — which is what lets the same bench run the schematic, a team's block or the
  extracted layout netlist.
- Sources, ideal loads and probes live only in the bench.
- The bench's code block (devices/code_shown.sym or netlist_commands) starts with
      .include CACE{ubrio_build}/corners/CACE{corner}.spice    (kit .lib sections, .temp, .param vdd)
      .include CACE{DUT_path}                                  (the block's netlist: schematic, team or extracted)
      .include CACE{ubrio_models}/ubrio_inductor.lib           (our inductor pi model, when used)
  Corners (typ, ff, ss, mc) are defined once in spec/corners.yaml; supplies use {vdd}.
- It ends its .control block by writing ONE line of figures, in the order of the datasheet's
  `tool.ngspice.variables`, to `CACE{simpath}/CACE{filename}_CACE{N}.data` (echo "$&a $&b" > file).
  A figure it cannot measure (no oscillation, meas failed) is simply not written: the runner reports the
  missing file/values as a failure with the bench's log, never a pass.
- Waveforms for plots go to `CACE{simpath}/CACE{filename}_CACE{N}_*.txt` (wrdata): build products.
- Monte Carlo: condition `seed`; the deck does `setseed CACE{seed}` then `reset` before the analysis
  (mismatch values are drawn when the deck is read).
- A figure that needs Python (coherent FFT, fits) may use `tool.ngspice.script: name.py` in cace/scripts/,
  CACE's interface: `postprocess(values: dict[str, list], conditions: dict) -> dict`; conditions also
  carry `simpath`, `filename` and `N` so the script can read the bench's waveform files.

Reserved substitutions filled by `ubrio` (and by `ubrio cace` for CACE): simpath, filename, N, corner,
seed, ubrio_build, ubrio_models, PDK_ROOT, PDK, DUT_name, DUT_path, block_dir (the block folder given to the runner).
