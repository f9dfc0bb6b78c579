# ==========================================================================================
# test_ring_bands.py : band code decode of the ring netlist
# ==========================================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
# ports of each logic cell, inputs first, then its output, and the function
GATES = {
    "ring_inv":    (("a", "y"), lambda a: not a),
    "ring_nor2":   (("a", "b", "y"), lambda a, b: not (a or b)),
    "ring_nand2f": (("a", "b", "vctrl", "y"), lambda a, b: not (a and b)),
    "ring_nand4":  (("a", "b", "c", "d", "y"), lambda a, b, c, d: not (a and b and c and d)),
}


def load_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def select_gates():
    """Logic gates of the ring block as (cell, inputs, output), from its netlist."""
    gates = []
    for line in (ROOT / "spice" / "blocks" / "ring.sp").read_text().splitlines():
        tokens = line.split("$")[0].split()
        if not tokens or not tokens[0].lower().startswith("x") or tokens[-1] not in GATES:
            continue
        ports, _ = GATES[tokens[-1]]
        nets = dict(zip(ports, tokens[1:]))
        inputs = [nets[port] for port in ports if port not in ("vctrl", "y")]
        gates.append((tokens[-1], inputs, nets["y"]))
    return gates


def evaluate(gates, nets):
    nets = dict(nets)
    pending = list(gates)
    while pending:
        waiting = []
        for cell, inputs, output in pending:
            if all(net in nets for net in inputs):
                nets[output] = GATES[cell][1](*(nets[net] for net in inputs))
            else:
                waiting.append((cell, inputs, output))
        if len(waiting) == len(pending):
            raise AssertionError(f"gates with undriven inputs: {waiting}")
        pending = waiting
    return nets


bench = load_bench()


def test_code_levels_are_lsb_first():
    assert bench.code_levels(0) == (0, 0, 0, 0)
    assert bench.code_levels(1) == (1, 0, 0, 0)
    assert bench.code_levels(6) == (0, 1, 1, 0)
    assert bench.code_levels(15) == (1, 1, 1, 1)
    with pytest.raises(ValueError):
        bench.code_levels(16)
    with pytest.raises(ValueError):
        bench.code_levels(-1)


def test_band_table_grows_with_code():
    length = bench.BAND_LENGTH
    assert len(length) == len(bench.BAND_TAPS) == 16
    assert all(later > earlier for earlier, later in zip(length, length[1:]))


@pytest.mark.parametrize("code", range(16))
def test_netlist_selects_the_element_of_each_code(code):
    gates = select_gates()
    taps = bench.BAND_TAPS
    levels = {f"l{bit}": bool(level) for bit, level in enumerate(bench.code_levels(code))}
    levels["ring_en"] = True
    for net in taps:
        ones = {other: other == net for other in taps}
        zeros = {other: other != net for other in taps}
        selected = net == taps[code]
        assert evaluate(gates, {**levels, **ones})["tap"] == selected
        assert evaluate(gates, {**levels, **zeros})["tap"] == (not selected)


def test_ring_gate_inverts_and_stops():
    gates = select_gates()
    start = [gate for gate in gates if gate[2] == "n0"]
    gates = [gate for gate in gates if gate[2] != "n0"]
    assert len(start) == 1 and sorted(start[0][1]) == ["ring_en", "tap"]
    assert evaluate(start, {"tap": True, "ring_en": True})["n0"] is False
    assert evaluate(start, {"tap": False, "ring_en": True})["n0"] is True
    assert evaluate(start, {"tap": False, "ring_en": False})["n0"] is True
    assert evaluate(start, {"tap": True, "ring_en": False})["n0"] is True
