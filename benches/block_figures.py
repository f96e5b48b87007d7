# ----------------------------------------------------------------------------
# block_figures.py : block-bench figures shared by the runs of one tree
# ----------------------------------------------------------------------------
"""model.blocks.measure, with its figures kept under build/block_figures.

top_dc and the model bench run the same five block benches at each corner,
and top_dc's mismatch samples run them with mismatch off. The figures are
kept under a key of what they depend on: the header (less its seed where no
Monte Carlo switch is on, because the seed then draws nothing), the
subcircuits that the block decks place, the supply, the temperature and the
sources of model/ and benches/blocks/. A lock holds a second run of the same
key until the first has written, so that each set runs once.
"""

import fcntl
import hashlib
import json
import pathlib
import re

from model import blocks

ROOT = pathlib.Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "block_figures"
SOURCES = (ROOT / "model", ROOT / "benches" / "blocks")


def header_key(text):
    """The header as the block benches see it: no comments, and no seed where it draws nothing."""
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    text = "\n".join(lines)
    switches = re.findall(r"(?im)^\.param\s+(mc_mm_switch|mc_pr_switch)\s*=\s*(\S+)", text)
    if len(switches) == 2 and all(value == "0" for _, value in switches):
        text = re.sub(r"(?im)^\.option\s+seed\s*=\s*\S+\s*$", "", text)
    return text


def placed_cells(netlist_text, decks_text):
    """The netlist's subcircuits that some block deck places, and every line outside them.

    Comment and blank lines are left out, because each bench's netlist
    opens with a comment that names the bench.
    """
    kept, block, name = [], [], None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, block = words[1].lower(), [line]
        elif name is not None:
            block.append(line)
            if words[0].lower() == ".ends":
                if re.search(rf"\b{re.escape(name)}\b", decks_text):
                    kept.extend(block)
                name = None
        else:
            kept.append(line)
    if name is not None:
        raise blocks.BenchError(f"netlist: subcircuit {name} has no .ends")
    return "\n".join(kept)


def key(header_text, netlist_path, vdd, temp):
    digest = hashlib.sha256()
    sources = sorted(path for folder in SOURCES for path in folder.rglob("*")
                     if path.is_file() and "__pycache__" not in path.parts)
    decks = "\n".join(path.read_text().lower() for path in sources if path.suffix == ".sp")
    for part in (header_key(header_text),
                 placed_cells(pathlib.Path(netlist_path).read_text(), decks),
                 f"vdd={vdd!r} temp={temp!r}"):
        digest.update(part.encode())
        digest.update(b"\0")
    for path in sources:
        digest.update(str(path.relative_to(ROOT)).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:32]


def measure(header_text, netlist_path, workdir, vdd=1.8, temp=27.0):
    """(Parameters, figures) as blocks.measure gives them, and whether they were kept."""
    STORE.mkdir(parents=True, exist_ok=True)
    name = key(header_text, netlist_path, vdd, temp)
    stored = STORE / f"{name}.json"
    with open(STORE / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            figures = json.loads(stored.read_text())
            return blocks.parameters(figures, temp), figures, True
        params, figures = blocks.measure(header_text, netlist_path, workdir, vdd=vdd, temp=temp)
        partial = stored.with_suffix(".part")
        partial.write_text(json.dumps(figures, indent=1) + "\n")
        partial.replace(stored)
    return params, figures, False
