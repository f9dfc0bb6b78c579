# ==========================================================================================
# test_mismatch.py : flattening and per-device offsets
# ==========================================================================================

import pathlib

import numpy as np
import pytest

from ringclock import mismatch

PAIR = """.subckt pair a b vdd vss
N1 b a vss vss nmos_lvt l=20n nfin=2 delvtrand=0
N2 b a vdd vdd pmos_lvt l=20n nfin=8 delvtrand=0
Cwire_m m 0 {cw}
R1 b m 1k
.ends
"""

CHAIN = """.subckt chain in out vdd vss
x1 in mid vdd vss pair
x2 mid out vdd vss pair
.ends
"""


def many_pairs(count):
    calls = "\n".join(f"x{index} in n{index} vdd vss pair" for index in range(count))
    return PAIR + f".subckt many in vdd vss\n{calls}\n.ends\n"


# ------------------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------------------

def test_flatten_maps_ports_and_names_inner_nets():
    text, drawn = mismatch.flat_subcircuit([PAIR, CHAIN], "chain")
    lines = text.splitlines()
    assert lines[0] == ".subckt chain in out vdd vss"
    assert lines[-1] == ".ends chain"
    assert "N.x1.n1 mid in vss vss nmos_lvt l=20n nfin=2 delvtrand=0" in lines
    assert "N.x2.n2 out mid vdd vdd pmos_lvt l=20n nfin=8 delvtrand=0" in lines
    assert "C.x1.cwire_m x1.m 0 {cw}" in lines
    assert "R.x2.r1 out x2.m 1k" in lines
    assert drawn == {}


def test_flatten_unknown_cell_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.flat_subcircuit([CHAIN], "chain")


def test_flatten_wrong_node_count_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.flat_subcircuit([PAIR, CHAIN.replace("x2 mid out", "x2 mid")], "chain")


def test_unterminated_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.subcircuits(PAIR.replace(".ends", ""))


def test_parameterised_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.subcircuits(PAIR.replace("vdd vss\n", "vdd vss params: w=1\n", 1))


# ------------------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------------------

def test_sigma_follows_the_fins():
    _, drawn = mismatch.flat_subcircuit([many_pairs(1500)], "many", seed=7)
    two = np.array([value for name, value in drawn.items() if name.endswith(".n1")])
    eight = np.array([value for name, value in drawn.items() if name.endswith(".n2")])
    assert len(two) == len(eight) == 1500
    assert np.std(two) == pytest.approx(15e-3, rel=0.08)
    assert np.std(eight) == pytest.approx(7.5e-3, rel=0.08)
    assert abs(np.mean(two)) < 1.5e-3


def test_one_seed_gives_the_same_offsets():
    first, _ = mismatch.flat_subcircuit([PAIR, CHAIN], "chain", seed=3)
    again, _ = mismatch.flat_subcircuit([PAIR, CHAIN], "chain", seed=3)
    other, _ = mismatch.flat_subcircuit([PAIR, CHAIN], "chain", seed=4)
    assert first == again
    assert first != other


def test_two_instances_of_one_cell_differ():
    text, drawn = mismatch.flat_subcircuit([PAIR, CHAIN], "chain", seed=3)
    assert drawn["N.x1.n1"] != drawn["N.x2.n1"]
    assert drawn["N.x1.n2"] != drawn["N.x2.n2"]
    assert "delvtrand=0 " not in text + " "
    assert f"delvtrand={drawn['N.x2.n1']:.6e}" in text


def test_offset_depends_on_the_instance_not_the_order():
    forward = mismatch.with_offsets(["N.a x y z w nmos_lvt nfin=2 delvtrand=0",
                                     "N.b x y z w nmos_lvt nfin=2 delvtrand=0"], 5)[1]
    backward = mismatch.with_offsets(["N.b x y z w nmos_lvt nfin=2 delvtrand=0",
                                      "N.a x y z w nmos_lvt nfin=2 delvtrand=0"], 5)[1]
    assert forward == backward


@pytest.mark.parametrize("line", ["N1 d g s b nmos_lvt l=20n nfin=2",
                                  "N1 d g s b nmos_lvt l=20n nfin=2 delvtrand=0.01",
                                  "N1 d g s b nmos_lvt l=20n delvtrand=0",
                                  "N1 d g s b nmos_lvt l=20n nfin=0 delvtrand=0"])
def test_device_without_a_nominal_offset_or_fins_fails(line):
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_offsets([line], 1)


# ------------------------------------------------------------------------------------------
# The flat output divider in ngspice
# ------------------------------------------------------------------------------------------

def test_flat_output_divider_matches_the_built_one(tmp_path):
    from ringclock import sim

    build = pathlib.Path(__file__).resolve().parent.parent / "build"
    header = sim.standalone_header("tt", tmp_path)
    cells = sim.standalone_netlist(tmp_path)
    texts = [pathlib.Path(cells).read_text(), (build / "blocks" / "outdiv.sp").read_text()]
    for suffix, seed in (("f", None), ("s", 1)):
        text, _ = mismatch.flat_subcircuit(texts, "outdiv", seed=seed)
        text = text.replace(".subckt outdiv ", f".subckt outdiv{suffix} ")
        text = text.replace(".ends outdiv", f".ends outdiv{suffix}")
        (tmp_path / f"outdiv_{suffix}.sp").write_text(text)
    includes = "\n".join(f'.include "{path}"' for path in
                         (header, cells, build / "blocks" / "outdiv.sp",
                          tmp_path / "outdiv_f.sp", tmp_path / "outdiv_s.sp"))
    instances = "\n".join(f"X{index} vreg vdd 0 ck m0 m1 en o{index} outdiv{suffix}\n"
                          f"C{index} o{index} 0 20f"
                          for index, suffix in ((1, ""), (2, "f"), (3, "s")))
    # The TSPC flops' floating nodes need uic, as in the dividers bench.
    deck = f"""* flat and built output dividers
{includes}
Vdd  vdd 0 {{vdd}}
Vreg vreg 0 0.55
Vck  ck 0 pulse(0 0.55 0.1n 10p 10p 156.67p 333.33p)
Vm0  m0 0 0
Vm1  m1 0 0
Ven  en 0 pwl(0 0 0.3n 0 0.32n {{vdd}})
{instances}
.options method=trap rshunt=1e10
.tran 1p 3n 0 1p uic
.control
run
wrdata {tmp_path / 'flat.txt'} v(o1) v(o2) v(o3)
.endc
.end
"""
    sim.run_deck(tmp_path, "flat", deck)
    time, values = sim.read_wrdata(tmp_path / "flat.txt", 3)
    sim.require_end(time, 3e-9, "flat")
    assert np.ptp(values[:, 0]) > 0.5
    assert np.max(np.abs(values[:, 0] - values[:, 1])) < 1e-6
    assert np.max(np.abs(values[:, 0] - values[:, 2])) > 1e-3
