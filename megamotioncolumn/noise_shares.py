"""Each device's share of the sample noise, from runs of the noise bench.

The circuit of a run folder of benches/noise.sp (run.sp above .control, cells.spice, the
kit's .spiceinit) is run again with a control section that writes the noise spectrum of
every generator. Each is weighted exactly as the bench weights the sums: the receptor part
by the frame weight and the gain to the pad, the reset part by (1 - p)/(1 + p), and the
readout part as it is. Devices of the extracted core4 are told apart by their terminals.
"""
import contextlib
import json
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from megamotioncolumn import model

FRAME = 10e-3


def read_raw(path):
    """ngspice ASCII raw file, one plot: {name: array}, names may repeat (kept as name#k)."""
    lines = Path(path).read_text().splitlines()
    names, values, count, index = [], None, 0, 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for k in range(nvars):
                names.append(lines[index + 1 + k].split()[1])
            index += nvars
        elif line.startswith("Values:"):
            flat = []
            for row in lines[index + 1:]:
                row = row.strip()
                if not row:
                    continue
                parts = row.split()
                flat.append(parts[-1])
            break
        index += 1
    data = {}
    seen = defaultdict(int)
    for k, name in enumerate(names):
        column = flat[k::nvars][:count]
        if "," in column[0]:
            column = np.array([complex(*map(float, c.split(","))) for c in column])
        else:
            column = np.array([float(c) for c in column])
        key = name if seen[name] == 0 else f"{name}#{seen[name]}"
        seen[name] += 1
        data[key] = column
    return data


def weighted(f, density, decay, lag):
    """Integral of density times the frame weight, density held at its interval mean."""
    interval = np.diff(model.frame_weight_integral(f, FRAME, decay, lag))
    return float(np.sum((density[1:] + density[:-1]) / 2 * interval))


def plain(f, density):
    """ngspice's own integral of a noise density: piecewise power law in log f."""
    total = 0.0
    for k in range(len(f) - 1):
        f0, f1, d0, d1 = f[k], f[k + 1], density[k], density[k + 1]
        if d0 <= 0 or d1 <= 0:
            total += (d0 + d1) / 2 * (f1 - f0)
            continue
        exponent = math.log(d1 / d0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-10:
            total += d0 * f0 * math.log(f1 / f0)
        else:
            total += d0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return total


def roles(run_folder, flat):
    """Map a device path (as in noise vector names, e.g. xcore.x50) to its role."""
    table = {}
    if flat:
        text = (run_folder / "cells.spice").read_text()
        body = text[text.index(".subckt core4"):text.index(".ends core4")]
        for line in body.splitlines():
            parts = line.split()
            if not parts or not parts[0].upper().startswith("X"):
                continue
            name = "xcore." + parts[0].lower()
            if "cap_cmim" in parts:
                plate = {parts[1], parts[2]}
                role = {frozenset({"xpix0_vpf", "xpix0_vs"}): "C",
                        frozenset({"xpix0_vp", "xpix0_xrec_vfb"}): "Cf",
                        frozenset({"VSS", "xpix0_xrec_vfb"}): "Cp",
                        frozenset({"VSS", "xpix0_vp"}): "Cvp",
                        frozenset({"VSS", "xpix0_vpf"}): "Clp"}.get(frozenset(plate))
                table[name] = role or "other pixels"
                continue
            d, g, s, b, model = parts[1:6]
            ds = frozenset({d, s})
            kind = "n" if "nmos" in model else "p"
            role = None
            if kind == "n" and g == "xpix0_xrec_vfb" and ds == {"VDDA", "PD0"}:
                role = "Qfb"
            elif kind == "n" and g == "PD0" and ds == {"xpix0_vp", "xpix0_xrec_qs"}:
                role = "Qn"
            elif kind == "n" and g == "xpix0_xrec_qs" and ds == {"xpix0_xrec_qs", "VSS"}:
                role = "Qs"
            elif kind == "p" and g == "VAMP" and ds == {"xpix0_vp", "VDDA"}:
                role = "Qp"
            elif kind == "n" and g == "xpix0_vp" and ds == {"VDDA", "xpix0_vpf"}:
                role = "Ql (low-pass follower)"
            elif kind == "p" and g == "xpix0_xlp_g" and ds == {"xpix0_vpf", "VSS"}:
                role = "Qd (low-pass pull-down)"
            elif (kind == "n" and g == "xpix0_vp" and ds == {"VDDA", "xpix0_xlp_r"}) or \
                    (kind == "p" and g == "xpix0_xlp_g" and ds == {"xpix0_xlp_g", "xpix0_xlp_r"}):
                role = "Qr, Qpd (low-pass replica)"
            elif kind == "n" and ds == {"xpix0_xlp_g", "VSS"}:
                role = "Qt (low-pass tail)"
            elif kind == "p" and g == "VAMP" and "VDDA" in ds and not any("xpix" in n for n in ds):
                role = "Qg, Qd (low-pass tail bias)"
            elif kind == "n" and d == g and s == "VSS" and not d.startswith("xpix"):
                role = "Qg, Qd (low-pass tail bias)"
            elif kind == "n" and ds == {"xpix0_xrec_va", "xpix0_xrec_vfb"}:
                role = "Qe1, Qe2 (diode pair)"
            elif kind == "p" and g == "ADAPTB" and ds == {"xpix0_vp", "xpix0_xrec_va"}:
                role = "Qa (adapt switch)"
            elif kind == "n" and g == "RST0" and ds == {"VRST", "xpix0_vs"}:
                role = "Rn (reset switch)"
            elif kind == "n" and g == "xpix0_vs" and ds == {"RSTB0"}:
                role = "Rc (compensator)"
            elif kind == "p" and g == "xpix0_vs" and "fs0" in ds:
                role = "Qf (follower)"
            elif kind == "p" and g == "VBP" and ds == {"fs0", "VDDA"}:
                role = "Qb (follower source)"
            elif g in ("SEL0", "SELB0"):
                role = "mux switch 0"
            table[name] = role or "other pixels"
    else:
        names = {"xrec.xqfb": "Qfb", "xrec.xqn": "Qn", "xrec.xqs": "Qs", "xrec.xqp": "Qp",
                 "xrec.xqe1": "Qe1, Qe2 (diode pair)", "xrec.xqe2": "Qe1, Qe2 (diode pair)",
                 "xrec.xqa": "Qa (adapt switch)", "xrec.xcf": "Cf", "xrec.xcp": "Cp", "xsmp.xc": "C",
                 "xrec.xcvp": "Cvp", "xlp.xclp": "Clp", "xlp.xql": "Ql (low-pass follower)",
                 "xlp.xqd": "Qd (low-pass pull-down)", "xlp.xqr": "Qr, Qpd (low-pass replica)",
                 "xlp.xqpd": "Qr, Qpd (low-pass replica)", "xlp.xqt": "Qt (low-pass tail)",
                 "xsmp.xrn": "Rn (reset switch)", "xsmp.xrc": "Rc (compensator)",
                 "xsmp.xqf": "Qf (follower)", "xsmp.xqb": "Qb (follower source)"}
        for inner, role in names.items():
            table["xcore.xpix0." + inner] = role
        table["xcore.xsw0.xmn"] = table["xcore.xsw0.xmp"] = "mux switch 0"
        table["xcore.xqg"] = table["xcore.xqd"] = "Qg, Qd (low-pass tail bias)"
    return table


SOURCES = ("flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk", "rdrain",
           "rgate", "rjund", "rjuns", "rsource", "rwell", "1overf", "id", "rs", "thermal", "body", "end")


def split(name):
    """onoise_n.xcore.x50.nsg13_hv_nmos_idid -> ('xcore.x50', 'idid'); bench elements by name."""
    stem = re.sub(r"#\d+$", "", name[len("onoise_"):])
    source = ""
    for candidate in SOURCES:
        if stem.endswith("_" + candidate):
            source, stem = candidate, stem[:-len(candidate) - 1]
            break
    parts = stem.split(".")
    if len(parts) == 1:
        return parts[0], source, True
    path = ".".join(parts[1:-1])
    return path, source, False


def group(path, role_table, element):
    if element:
        if path == "rshot":
            return "photocurrent shot noise (Rshot)"
        if path.startswith("rpair") or path == "rfloat":
            return "DC stand-ins (Rpair, Rfloat)"
        return "bench sources and control lines"
    if path in role_table:
        return role_table[path]
    if path.startswith("xcore."):
        return "other pixels" if "xpix0" not in path and "xsw0" not in path else "pixel 0, unmapped " + path
    if path.startswith("xbias."):
        return "bias"
    if path.startswith("xbuf.xota."):
        return "buffer OTA"
    if path.startswith("xbuf.xblank."):
        return "blank reference"
    if path.startswith("xesd"):
        return "pad ESD diodes"
    return "other " + path


def channel(source):
    # PSP's induced gate noise (igig) enters the drain through its noise node, so at these
    # frequencies it is part of the channel's thermal noise.
    if source in ("idid", "ididedge", "igig"):
        return "channel"
    if source in ("flicker", "1overf"):
        return "flicker"
    return "other"


def shares_of_run(run_folder, out, points):
    run_folder = Path(run_folder).resolve()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    deck = (run_folder / "run.sp").read_text()
    flat = "xcore.xpix0_vp" in deck
    vp, vpf, vs = (("xcore.xpix0_vp", "xcore.xpix0_vpf", "xcore.xpix0_vs") if flat
                   else ("xcore.xpix0.vp", "xcore.xpix0.vpf", "xcore.xpix0.vs"))
    circuit = deck[:deck.index(".control")]
    tail = deck[deck.index(".endc") + len(".endc"):]
    control = f"""
.control
set num_threads=1
set filetype=ascii
op
alter @iprobe[acmag] = 0
ac dec {points} 0.1 1meg
write {out}/ac.raw v(AOUT) v({vp}) v({vpf}) v({vs})
alter @iph0[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 100k 100k
write {out}/beta.raw v({vpf}) v({vs})
alter @iph0[acmag] = 1
alter @iprobe[acmag] = 0
noise v({vpf}) Iph0 dec {points} 0.1 1meg 1
setplot previous
write {out}/receptor.raw
alterparam reset_on = 1
reset
op
noise v({vs}) Iph0 dec 10 1 10g 1
print onoise_total > {out}/reset_total.txt
setplot previous
write {out}/reset.raw
noise v(AOUT) Iph0 dec 10 1 100meg 1
print onoise_total > {out}/readout_total.txt
setplot previous
write {out}/readout.raw
quit 0
.endc
"""
    (out / "shares.sp").write_text(circuit + control + tail)
    (out / "cells.spice").write_text((run_folder / "cells.spice").read_text())
    spiceinit = run_folder.parents[2] / "spice"
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit), PDK="ihp-sg13g2")
    with open(out / "shares.log", "w") as log:
        subprocess.run(["ngspice", "-b", "shares.sp"], cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT, check=True)

    ac = read_raw(out / "ac.raw")
    beta_run = read_raw(out / "beta.raw")
    f_ac = np.real(ac["frequency"])
    at_100hz = int(np.argmin(abs(f_ac - 100)))
    alpha = abs(ac[f"v({vs})"][at_100hz] / ac[f"v({vpf})"][at_100hz])
    beta = abs(beta_run[f"v({vpf})"][0] / beta_run[f"v({vs})"][0])
    ab = alpha * beta
    lowpass = np.abs(ac[f"v({vpf})"] / ac[f"v({vp})"])
    lowpass = lowpass / lowpass[0]
    below = np.nonzero(lowpass < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise RuntimeError("no corner of the low-pass stage in the AC run")
    k = below[0]
    corner = math.exp(np.interp(1 / math.sqrt(2), [lowpass[k], lowpass[k - 1]], [math.log(f_ac[k]), math.log(f_ac[k - 1])]))
    lag = math.exp(-FRAME * 2 * math.pi * corner)
    decay = lag + ab * (1 - lag)
    vs_gain = abs(ac["v(aout)"][at_100hz] / ac[f"v({vs})"][at_100hz])
    to_pad = np.abs(ac["v(aout)"] / ac[f"v({vpf})"])

    role_table = roles(run_folder, flat)
    shares = defaultdict(lambda: defaultdict(float))
    kinds = defaultdict(lambda: defaultdict(float))
    totals = {}
    parts = {"receptor": out / "receptor.raw", "reset": out / "reset.raw", "readout": out / "readout.raw"}
    for part, path in parts.items():
        data = read_raw(path)
        f = np.real(data["frequency"])
        if part == "receptor":
            factor = lambda density: weighted(f, density * to_pad ** 2, decay, lag)
        elif part == "reset":
            factor = lambda density: plain(f, density) * vs_gain ** 2 * (1 - decay) / (1 + decay)
        else:
            factor = lambda density: plain(f, density)
        totals[part] = factor(data["onoise_spectrum"] ** 2)
        device_sum = 0.0
        for name, values in data.items():
            if not name.startswith("onoise_") or name == "onoise_spectrum":
                continue
            path_name, source, element = split(name)
            if not source and not element:
                continue
            if element and source:
                continue
            value = factor(values ** 2)
            label = group(path_name, role_table, element)
            if label == "Qfb":
                label = "Qfb channel" if channel(source) == "channel" else "Qfb flicker"
            if label in ("C", "Cf", "Cp", "Cvp", "Clp"):
                label = "MIM series resistance"
            shares[label][part] += value
            kinds[label][channel(source) if not element else "element"] += value
            device_sum += value
        totals[part + "_devices"] = device_sum
    print(f"flat={flat} points={points} alpha={alpha:.5f} beta={beta:.5f} ab={ab:.5f} lag={lag:.5f} "
          f"decay={decay:.5f} vs_gain={vs_gain:.5f}")
    for part in parts:
        print(f"{part}: total {math.sqrt(totals[part]) * 1e3:.4f} mV, sum of devices {math.sqrt(totals[part + '_devices']) * 1e3:.4f} mV")
    grand = sum(totals[p] for p in parts)
    print(f"output {math.sqrt(grand) * 1e3:.4f} mV")
    (out / "shares.json").write_text(json.dumps({"alpha": alpha, "beta": beta, "ab": ab, "lag": lag,
        "decay": decay, "points": points,
        "totals": totals, "shares": shares, "kinds": kinds}, indent=1))
    rows = sorted(shares.items(), key=lambda item: -sum(item[1].values()))
    with open(out / "shares.csv", "w") as table:
        table.write("group,receptor_v2,reset_v2,readout_v2,total_mv_rms,percent\n")
        for label, by_part in rows:
            value = sum(by_part.values())
            table.write(f"\"{label}\",{by_part['receptor']:.6e},{by_part['reset']:.6e},{by_part['readout']:.6e},"
                        f"{math.sqrt(value) * 1e3:.5f},{100 * value / grand:.4f}\n")
            print(f"  {label:40s} {math.sqrt(value) * 1e3:8.4f} mV  {100 * value / grand:7.3f} %"
                  f"   (receptor {math.sqrt(by_part['receptor']) * 1e3:.4f}, reset {math.sqrt(by_part['reset']) * 1e3:.4f},"
                  f" readout {math.sqrt(by_part['readout']) * 1e3:.4f})")


ORDER = ["photocurrent shot noise (Rshot)", "Qfb channel", "Qfb flicker", "Qn", "Qs", "Qp",
         "Qe1, Qe2 (diode pair)", "Qa (adapt switch)", "Ql (low-pass follower)", "Qd (low-pass pull-down)",
         "Qr, Qpd (low-pass replica)", "Qt (low-pass tail)",
         "Qg, Qd (low-pass tail bias)", "DC stand-ins (Rpair, Rfloat)", "bias",
         "Rn (reset switch)", "Rc (compensator)", "MIM series resistance", "Qf (follower)",
         "Qb (follower source)", "mux switch 0", "other pixels", "blank reference", "buffer OTA",
         "pad ESD diodes", "bench sources and control lines"]


def share_table(runs):
    """Markdown table of the shares, one column for each (name, out folder)."""
    data = {name: json.loads((Path(folder) / "shares.json").read_text()) for name, folder in runs}
    lines = ["| Source | " + " | ".join(name for name, _ in runs) + " |", "|---|" + "---|" * len(runs)]
    grand = {name: sum(d["totals"][p] for p in ("receptor", "reset", "readout")) for name, d in data.items()}
    for label in ORDER + sorted({l for d in data.values() for l in d["shares"]} - set(ORDER)):
        cells = []
        for name, _ in runs:
            value = sum(data[name]["shares"].get(label, {}).values())
            cells.append(f"{math.sqrt(value) * 1e3:.3f} mV, {100 * value / grand[name]:.1f}%")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("| sample at the pad | " + " | ".join(
        f"{math.sqrt(grand[name]) * 1e3:.3f} mV (decay {data[name]['decay']:.3f})" for name, _ in runs) + " |")
    return "\n".join(lines)


def main(argv):
    """noise_shares POINTS OUT RUN_FOLDER [RUN_FOLDER ...]: shares of each noise bench run, then the table."""
    if len(argv) < 4:
        print("usage: python3 -m megamotioncolumn.noise_shares POINTS OUT RUN_FOLDER ...", file=sys.stderr)
        return 2
    points, out = int(argv[1]), Path(argv[2])
    runs = []
    for folder in argv[3:]:
        corner = Path(folder).name
        (out / corner).mkdir(parents=True, exist_ok=True)
        with open(out / corner / "summary.txt", "w") as summary, contextlib.redirect_stdout(summary):
            shares_of_run(folder, out / corner, points)
        runs.append((corner, out / corner))
    print(share_table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
