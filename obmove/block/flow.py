"""Block flow settings."""

import glob
import os
import tomllib
from pathlib import Path

# The PDK's sky130hd technology LEF, which holds every routing layer of both rows
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# Keys of a block flow file, each with its type
KEYS = {"library": str, "template": str, "netlist": str, "liberty": list, "lefs": list, "gds": str,
        "tap": str, "endcap": str, "fill": list, "utilisation": int}


class FlowError(ValueError):
    """A block flow file that cannot be used."""


def read_flow(path):
    """Read a block flow file and check its keys and types."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FlowError(f"{path}: cannot read: {error}") from None
    unknown = sorted(set(data) - set(KEYS))
    if unknown:
        raise FlowError(f"{path}: unknown key {unknown[0]}")
    for key, kind in KEYS.items():
        if key not in data:
            raise FlowError(f"{path}: {key} is missing")
        if not isinstance(data[key], kind) or isinstance(data[key], bool):
            raise FlowError(f"{path}: {key} must be {kind.__name__}, got {data[key]!r}")
    for key in ("liberty", "lefs", "fill"):
        if not data[key] or not all(isinstance(item, str) for item in data[key]):
            raise FlowError(f"{path}: {key} must be a list of one or more strings")
    if not 1 <= data["utilisation"] <= 90:
        raise FlowError(f"{path}: utilisation {data['utilisation']} must lie from 1 to 90 percent")
    return data


def expand(patterns, root):
    """Return the files of a list of glob patterns under root, refusing a pattern that matches nothing."""
    files = []
    for pattern in patterns:
        found = sorted(glob.glob(str(Path(root) / pattern)))
        if not found:
            raise FlowError(f"no file matches {pattern}")
        files += found
    return files


def physical_masters(flow):
    """Return the masters that the flow adds to a block: the tap, the end cell and the fill cells."""
    return {flow["tap"], *flow["fill"]} | ({flow["endcap"]} if flow["endcap"] else set())


def lef_files(flow, root):
    """Return the technology LEF and then the flow's LEF files, in reading order."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    tech_lef = Path(pdk_root) / TECH_LEF
    if not tech_lef.is_file():
        raise FlowError(f"no technology LEF at {tech_lef}")
    return [str(tech_lef)] + expand(flow["lefs"], root)
