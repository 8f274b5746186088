"""Power-down current of the whole macro from every supply, with the routed sequencer on transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import gates
from .model_bench import BENCHES, ROOT, BenchError, environment, run_deck, write_deck

# The flow takes under a minute here; its own steps carry time-outs, this is a guard.
FLOW_LIMIT_S = 900

FIGURES = ["pd_current_na", "pd_vdda_na", "pd_vddd_na", "pd_vrst_na", "pd_vddd_on_na", "pd_vddd_on_vddd_na",
           "pd_vddd_on_vdda_na", "pd_vddd_on_vrst_na", "pd_state_errors", "time_points"]

BLOCK_FILES = ["buffer.spice", "bias.spice", "level_shifter.spice", "adapt_driver.spice"]

# column_bench.inc includes start_hints.inc; the control section includes the other two
LOCAL_INCLUDES = ["column_bench.inc", "start_hints.inc", "pixel_nets.inc", "adapted_start.inc"]


def routed_netlist(folder):
    work = folder / "flow"
    log = folder / "flow_run.log"
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        with open(log, "w") as out:
            result = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT, env=env,
                                    stdout=out, stderr=subprocess.STDOUT, timeout=FLOW_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the flow ran out of time; see {log}")
    if result.returncode != 0:
        raise BenchError(f"the flow failed (exit {result.returncode}); see {log}")
    verilog = work / "orfs/results/ihp-sg13g2/sequencer/base/6_final.v"
    if not verilog.is_file() or verilog.stat().st_size == 0:
        raise BenchError(f"the flow left no {verilog}")
    return verilog


def subcircuits(text):
    """Name and text of every subcircuit, in order."""
    found = []
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text):
        found.append((match.group(1).lower(), match.group()))
    return found


def standard_cells(folder, netlist):
    """The include line for the kit's standard cells. signoff's netlist may already hold some of them
    (ngspice would then see two definitions), and those are left out of a copy."""
    kit_spice, _ = gates.kit_files()
    if not kit_spice.is_file():
        raise BenchError(f"missing {kit_spice}")
    defined = {name for name, _ in subcircuits(netlist.read_text())}
    kit = subcircuits(kit_spice.read_text())
    if not kit:
        raise BenchError(f"{kit_spice} holds no subcircuits")
    if not defined & {name for name, _ in kit}:
        return f".include {kit_spice}"
    copy = folder / "stdcells.spice"
    copy.write_text("* sg13g2_stdcell less the cells that signoff's netlist defines\n"
                    + "".join(text for name, text in kit if name not in defined))
    return f".include {copy}"


def block_cells(folder, netlist):
    """The column's subcircuits that signoff's netlist leaves out, such as the buffer's top level
    above its two listed halves, taken from the block files."""
    defined = {name for name, _ in subcircuits(netlist.read_text())}
    if "core4" not in defined:
        raise BenchError(f"{netlist} does not define core4")
    missing = []
    for name in BLOCK_FILES:
        missing += [text for part, text in subcircuits((ROOT / "cells" / name).read_text()) if part not in defined]
    (folder / "blocks.spice").write_text("* column blocks that the netlist does not define\n" + "".join(missing))


def extracted(netlist):
    text = netlist.read_text()
    if re.search(r"\bxpix0_vp\b", text):
        return True
    if re.search(r"^\s*xpix0\s", text, re.IGNORECASE | re.MULTILINE):
        return False
    raise BenchError(f"{netlist} holds neither core4's schematic nor its extracted layout")


def flat_names(text, instances):
    """xcore0.xpix0.xrec.vfb becomes xcore0.xpix0_xrec_vfb, the name of that net in the extracted core."""
    for instance in instances:
        pattern = rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)"
        text = re.sub(pattern, lambda match: match.group(1) + match.group(2).replace(".", "_"), text)
    return text


def local_includes(folder, netlist):
    """The column decks' shared files beside the deck, with the probed nets renamed once the core is
    extracted. signoff renames them in a plain deck, and a command bench must do it itself."""
    placed = re.sub(r"\n\+", " ", (ROOT / "cells/column_analog.inc").read_text())
    instances = re.findall(r"(?im)^(x\S+)\s.*\score4\s*$", placed)
    if len(instances) != 4:
        raise BenchError("cells/column_analog.inc does not place four core4")
    flat = extracted(netlist)
    for name in LOCAL_INCLUDES:
        text = (BENCHES / name).read_text()
        (folder / name).write_text(flat_names(text, instances) if flat else text)


def run():
    folder, header, netlist = environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "0"))
    if vdd <= 0 or vddd <= 0:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_VDDD unset")
    tmax = os.environ.get("SIGNOFF_TMAX", "50u")

    # routed sequencer
    verilog = routed_netlist(folder)
    kit_spice, kit_lef = gates.kit_files()
    text, cells = gates.convert(verilog.read_text(), gates.SEQUENCER_PORTS, "sequencer_gates", kit_spice.read_text(),
                                kit_lef.read_text(), "6_final.v")
    (folder / "sequencer_gates.spice").write_text(text)

    # deck
    local_includes(folder, netlist)
    block_cells(folder, netlist)
    values = {"root": ROOT, "stdcells": standard_cells(folder, netlist), "vdd": f"{vdd:g}", "vddd": f"{vddd:g}",
              "tmax": tmax}
    deck = write_deck("pd_supplies.sp", folder, header, netlist, values)
    figures, log = run_deck(deck, folder)
    if "Transient op finished" in log:
        raise BenchError(f"{deck.name}: the operating point converged only by the transient fallback")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"{deck.name} printed no {', '.join(missing)}")
    figures["sequencer_cells"] = cells
    return figures


def main():
    try:
        figures = run()
    except (BenchError, gates.GatesError, OSError, ValueError) as error:
        print(f"pd bench: {error}", file=sys.stderr)
        return 1
    print("# power-down, 1 nA on every pixel: VDDD on from 31 to 51 ms, off from 81 to 101 ms")
    for name in FIGURES + ["sequencer_cells"]:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
