#!/usr/bin/env python3
"""Run one testbench deck at one corner"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# corners of the limits, and the crossings run outside CI
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ"),
    "ss_cold": dict(process="ss", vdd=1.1, temp=0, res="wcs", cap="wcs"),
    "ff_hot": dict(process="ff", vdd=1.3, temp=70, res="bcs", cap="bcs"),
    "ff_1v1_hot": dict(process="ff", vdd=1.1, temp=70, res="bcs", cap="bcs"),
    "ss_1v3_cold": dict(process="ss", vdd=1.3, temp=0, res="wcs", cap="wcs"),
    "tt_caps_wcs": dict(process="tt", vdd=1.2, temp=27, res="wcs", cap="wcs"),
    "ss_caps_bcs": dict(process="ss", vdd=1.1, temp=0, res="bcs", cap="bcs"),
    "ff_caps_wcs": dict(process="ff", vdd=1.3, temp=70, res="wcs", cap="wcs"),
}
MODES = {"wide": 1, "narrow": 0}


def header(corner, params, mismatch_seed):
    """Model and parameter lines for one corner"""
    pdk = os.environ["PDK_ROOT"]
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch_seed else ""
    hbt = corner["cap"]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{end}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}{end}",
        f".lib {models}/cornerRES.lib res_{corner['res']}{end}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}{end}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{end}",
        f".lib {models}/cornerDIO.lib dio_{corner['process'] if corner['process'] in ('ss', 'ff') else 'tt'}",
        f".option seed={mismatch_seed or 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for leaf in sorted((ROOT / "spice").glob("*.spice")):
        if leaf.stem not in ("slice_array", "almslice_core", "almslice", "almslice_amp"):
            lines.append(f".include {leaf}")
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Start-up file that loads the kit's compact models"""
    pdk = os.environ["PDK_ROOT"]
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    text = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    text += "".join(f"osdi {osdi}/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
    (folder / ".spiceinit").write_text(text)


def expand(path, parents=()):
    """Deck text with $ROOT replaced and the project's own includes read in"""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    out = []
    for line in text.split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        inner = Path(match[1]) if match else None
        if inner is not None and not inner.is_absolute():
            inner = ROOT / inner
        if inner is not None and ROOT in inner.parents and inner.is_file() and inner not in parents:
            out.append(expand(inner, (*parents, path)))
        else:
            out.append(line)
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="run one bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", default=None, help="wide or narrow")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample (0: none)")
    parser.add_argument("--out", default=None)
    parser.add_argument("--post", default=None, help="script that reads the run folder and prints more figures")
    args = parser.parse_args()

    # check the choices
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    if args.corner not in CORNERS:
        sys.exit(f"unknown corner {args.corner!r}; valid corners: {', '.join(CORNERS)}")
    if args.mode is not None and args.mode not in MODES:
        sys.exit(f"unknown mode {args.mode!r}; valid modes: {', '.join(MODES)}")
    deck = Path(args.deck)
    if not deck.is_file():
        sys.exit(f"no deck {deck}")
    params = {}
    if args.mode is not None:
        params["wide"] = MODES[args.mode]
    for item in args.param:
        name, _, value = item.partition("=")
        if not value:
            sys.exit(f"--param takes NAME=VALUE, not {item!r}")
        params[name] = value

    # write the run deck
    tag = "_".join([deck.stem, args.corner] + ([args.mode] if args.mode else []) + ([f"s{args.seed}"] if args.seed else []))
    folder = Path(args.out) if args.out else ROOT / "build" / "run" / tag
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    body = expand(deck)
    title, _, rest = body.partition("\n")
    run = folder / "run.sp"
    rest = re.sub(r"(?im)^\.end\s*$", "", rest)
    tail = "".join(f".param {name}={value}\n" for name, value in params.items())
    run.write_text(f"{title}\n{header(CORNERS[args.corner], params, args.seed)}{rest}\n{tail}.end\n")

    # run it
    print(f"running {deck.name} at {args.corner} in {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    figures = [line for line in text.splitlines() if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+\s*$", line)]
    print("\n".join(figures))
    errors = [line for line in text.splitlines() if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small", line)]
    if code or errors:
        print("\n".join(errors[:10]) or f"ngspice exit {code}")
        sys.exit(1)

    # run the post script as signoff would
    if args.post:
        env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_VDD=str(CORNERS[args.corner]["vdd"]))
        if subprocess.call([sys.executable, str(ROOT / args.post)], cwd=ROOT, env=env):
            sys.exit(1)


if __name__ == "__main__":
    main()
