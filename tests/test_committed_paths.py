# ==========================================================================================
# test_committed_paths.py : no committed file holds a path of this machine
# ==========================================================================================

import pathlib
import re
import subprocess
import warnings

ROOT = pathlib.Path(__file__).resolve().parent.parent

# A path under one of these roots, not part of a longer path, a URL or a variable
MACHINE_PATH = re.compile(r"(?<![\w.$~/-])/(?:tmp|work|home|root|opt)(?:/[^\s'\"`),;:]*)?(?![\w-])")
BINARY_SUFFIXES = {".png"}


def tracked_files():
    """Files in the index and new files not ignored, as the next commit would hold them."""
    result = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, check=True)
    names = sorted({name for name in result.stdout.decode().split("\0") if name})
    assert names, "git lists no files"
    return names


def is_binary(data):
    if b"\0" in data[:8192]:
        return True
    try:
        data.decode("utf-8")
    except UnicodeDecodeError:
        return True
    return False


def machine_paths(text):
    return [(number, match.group(0)) for number, line in enumerate(text.splitlines(), start=1)
            for match in MACHINE_PATH.finditer(line)]


def test_pattern_finds_machine_paths_only():
    found = machine_paths('.include "/' + 'opt/pdk/asap7/models/ngspice/7nm_TT.pm"\n'
                          "cd /" + "tmp/rec-work && make\n"
                          "$PDK_ROOT/asap7 build/tmp/x ../work/y https://example.com/home/z\n")
    assert [path for _, path in found] == ["/" + "opt/pdk/asap7/models/ngspice/7nm_TT.pm",
                                           "/" + "tmp/rec-work"]
    assert machine_paths("logs in /" + "work\n") == [(1, "/" + "work")]


def test_no_committed_file_holds_a_machine_path():
    hits, binaries, deleted, checked = [], [], [], 0
    for name in tracked_files():
        path = ROOT / name
        if not path.is_file():
            deleted.append(name)
            continue
        data = path.read_bytes()
        if is_binary(data):
            binaries.append(name)
            continue
        checked += 1
        hits += [f"{name}:{number}: {found}" for number, found in machine_paths(data.decode())]
    warnings.warn(f"checked {checked} text files; skipped {len(binaries)} binary files "
                  f"({', '.join(binaries)}) and {len(deleted)} deleted from the work tree")
    unexpected = [name for name in binaries if pathlib.Path(name).suffix not in BINARY_SUFFIXES]
    assert not unexpected, f"binary files of an unexpected kind: {unexpected}"
    assert checked > 0
    assert not hits, "machine paths in committed files:\n" + "\n".join(hits)
