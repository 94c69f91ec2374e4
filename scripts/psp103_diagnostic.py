#!/usr/bin/env python3
"""Diagnostic build of the kit's PSP103"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
ANCHOR = "            // Voltages NOT subject to S/D-interchange"
STROBE = """            // report terminal voltages that leave the rails
            if (abs(V(D)) > 3.0 || abs(V(G)) > 3.0 || abs(V(S)) > 3.0 || abs(V(B)) > 3.0)
                $strobe("RAIL %m t=%g D=%g G=%g S=%g B=%g", $abstime, V(D), V(G), V(S), V(B));

"""


def main():
    out = ROOT / "build" / "psp103_diagnostic"
    shutil.rmtree(out, ignore_errors=True)
    shutil.copytree(KIT / "verilog-a" / "psp103", out / "psp103")

    # add the strobe after the terminal voltages are read
    module = out / "psp103" / "PSP103_module.include"
    text = module.read_text()
    if text.count(ANCHOR) != 1:
        print("psp103_diagnostic: the kit's PSP103 source has changed; no place for the strobe", file=sys.stderr)
        return 1
    module.write_text(text.replace(ANCHOR, STROBE + ANCHOR))

    # compile for any x86-64 host
    print("psp103_diagnostic: compiling", flush=True)
    built = subprocess.run(["openvaf-r", "-D__NGSPICE__", "--target_cpu", "generic", "-o", str(out / "psp103.osdi"),
                            str(out / "psp103" / "psp103.va")])
    if built.returncode:
        return built.returncode

    # write a .spiceinit that loads it in place of the kit's build
    lines = (KIT / "ngspice" / ".spiceinit").read_text().splitlines()
    swapped = [f"osdi '{out / 'psp103.osdi'}'" if line.split() and line.split()[0] == "osdi"
               and line.rstrip("'\" ").endswith("/psp103.osdi") else line for line in lines]
    if swapped == lines:
        print("psp103_diagnostic: the kit's .spiceinit loads no psp103.osdi", file=sys.stderr)
        return 1
    (out / ".spiceinit").write_text("\n".join(swapped) + "\n")
    print(f"psp103_diagnostic: copy {out / '.spiceinit'} beside a deck to print every evaluation off the rails")
    return 0


if __name__ == "__main__":
    sys.exit(main())
