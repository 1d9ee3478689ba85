"""Run a datasheet: every parameter's condition sets as parallel ngspice processes, then judge."""
from __future__ import annotations

import importlib.util
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners, datasheet, env, netlist, simulate

DEFAULT_TIMEOUT_S = 300.0


def _script_values(ds: datasheet.Datasheet, param: datasheet.Parameter, run: simulate.Run) -> None:
    """CACE's post-processing interface: postprocess(values, conditions) -> dict."""
    path = ds.scripts_dir() / param.script
    spec = importlib.util.spec_from_file_location(f"ubrio_script_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    out = module.postprocess({k: [v] for k, v in run.values.items()}, dict(run.conditions))
    for name in param.script_variables:
        if name is None:
            continue
        if name not in out:
            raise ValueError(f"script {param.script} gave no '{name}'")
        value = out[name]
        run.values[name] = float(value[0] if isinstance(value, (list, tuple)) else value)


def run_datasheet(path: Path, block_dir: Path | None = None, out_dir: Path | None = None,
                  overrides: dict[str, list] | None = None, only: list[str] | None = None,
                  jobs: int | None = None, timeout: float = DEFAULT_TIMEOUT_S,
                  dut_netlist: Path | None = None) -> dict[str, list[simulate.Run]]:
    """Simulate every ngspice parameter of the datasheet; block_dir replaces the reference xschem/ folder.

    dut_netlist: simulate this netlist of the block instead of the schematic's (e.g. the extracted layout).
    Returns {parameter name: [Run, ...]}; failures are inside the runs, never raised.
    """
    ds = datasheet.load(Path(path).resolve())  # tools run in other folders: every path absolute
    block_dir = Path(block_dir).resolve() if block_dir else ds.root.parent / "xschem"
    out_dir = Path(out_dir).resolve() if out_dir else env.build_dir() / "runs" / ds.name
    if out_dir.exists():
        shutil.rmtree(out_dir)  # rerunning reuses nothing stale
    out_dir.mkdir(parents=True)
    corners.write_includes(out_dir)
    try:
        block_netlist, symbol_dir = netlist.dut(block_dir, ds.name, out_dir)
        dut_error = None
    except netlist.NetlistError as exc:
        block_netlist, symbol_dir, dut_error = out_dir / "missing.spice", block_dir, f"block: {exc}"
    dut_path = Path(dut_netlist) if dut_netlist else block_netlist
    lib_dirs = [symbol_dir, ds.templates_dir()]

    tasks = []
    for param in ds.parameters:
        if only and param.name not in only:
            continue
        for key, values in (overrides or {}).items():
            # a corner override (e.g. --corners typ) leaves a Monte Carlo parameter on its own corner
            if key in param.conditions and (key != "corner" or set(values) & set(param.conditions[key])):
                param.conditions[key] = values
        template = ds.templates_dir() / param.template
        for index, cond in enumerate(param.condition_sets()):
            folder = out_dir / param.name / str(index)
            reserved = dict(simpath=str(folder), filename=template.stem, N=index, ubrio_build=str(out_dir),
                            ubrio_models=str(env.REPO / "models"), PDK_ROOT=str(env.pdk_root()), PDK=env.KIT,
                            DUT_name=ds.name, DUT_path=str(dut_path.resolve()), block_dir=str(block_dir.resolve()))
            tasks.append((param, template, simulate.Run(index=index, conditions={**cond, **reserved}), folder))

    def one(task):
        param, template, run, folder = task
        if dut_error or not template.is_file():
            run.error = dut_error or f"template {template.name} not found"
            return param.name, run
        simulate.run_bench(template, run, folder, lib_dirs, param.variables, timeout)
        if run.error is None and param.script:
            try:
                _script_values(ds, param, run)
            except Exception as exc:  # a script bug is reported as this row's failure
                run.error = f"script {param.script}: {exc}"
        return param.name, run

    results: dict[str, list[simulate.Run]] = {p.name: [] for p in ds.parameters if not only or p.name in only}
    with ThreadPoolExecutor(max_workers=jobs or env.cores()) as pool:
        for name, run in pool.map(one, tasks):
            results[name].append(run)
    return results
