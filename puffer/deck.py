"""Bench decks"""

import os
import subprocess

COSIM = "build/cosim/test_ctrl.vvp"

# The modulator with its supply, references, common mode and bias, for str.format with header,
# netlist and modulator (the inlined level)
MODULATOR = """.include {header}
.include {netlist}
{modulator}

Xdut inp inn clk vcm vrefp vrefn ibias1 ibias2 test_en test_p test_n rst_n upper lower tdo tvalid
+ vdd vss modulator

* Supply, references and bias
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Vrefp vrefp_source 0 1.4
Rrefp vrefp_source vrefp 10
Crefp vrefp 0 100p
Vrefn vrefn_source 0 0.4
Rrefn vrefn_source vrefn 10
Crefn vrefn 0 100p
Vcm vcm_source 0 0.9
Rcm vcm_source vcm 10
Ccm vcm 0 100p
Ibias1 vdd ibias1 20u
Rbias1 vdd ibias1 10meg
Ibias2 vdd ibias2 20u
Rbias2 vdd ibias2 10meg
"""


class DeckError(RuntimeError):
    pass


def inline(path, root):
    """Text of a project SPICE file with its own includes written in place.

    The run folder lies elsewhere, so project paths and $ROOT are resolved here
    against the project root, and the compiled test logic is reached through a
    link in the run folder.
    """
    lines = []
    with open(os.path.join(root, path)) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".include":
                lines.append(inline(fields[1], root))
            else:
                line = line.replace(f"$ROOT/{COSIM}", os.path.basename(COSIM))
                lines.append(line.replace("$ROOT", root).rstrip("\n"))
    return "\n".join(lines)


def link_cosim(folder, root):
    """Reach the compiled test logic through a lowercase link, since ngspice lowercases the netlist."""
    link = os.path.join(folder, os.path.basename(COSIM))
    if not os.path.lexists(link):
        os.symlink(os.path.join(root, COSIM), link)


def run(text, name, folder, prefix):
    """Write and simulate one deck; an ngspice error or an aborted run fails."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    print(f"{prefix}: running {name}", flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        failed = [line for line in handle if line.lower().startswith("error") or "aborted" in line]
    if status.returncode != 0 or failed:
        raise DeckError(f"{prefix}: {name} failed, see {log}")
    return log
