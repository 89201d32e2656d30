import numpy as np
import pytest

from rxbench import mismatch

CELL = """.subckt cell a clk y vdd vss
* input
Nn y a vss vss nmos_lvt l=21n nfin=1
Nclock y clk vss vss nmos_lvt l=21n nfin=4
Cw y vss 1f
.ends
"""


def drawn(text):
    lines = [line for line in text.splitlines() if "delvtrand" in line]
    return {line.split()[0]: float(line.split("delvtrand=")[1]) for line in lines}


def test_copy_renames_and_draws_every_device():
    text = mismatch.mismatch_copy(CELL, "cell_seed1", np.random.default_rng(1), 15e-3)
    assert text.splitlines()[0] == ".subckt cell_seed1 a clk y vdd vss"
    assert set(drawn(text)) == {"Nn", "Nclock"}
    assert "Cw y vss 1f" in text


def test_copy_with_gates_draws_only_those_devices():
    text = mismatch.mismatch_copy(CELL, "cell_seed1", np.random.default_rng(1), 15e-3, gates=("clk",))
    assert set(drawn(text)) == {"Nclock"}
    assert "Nn y a vss vss nmos_lvt l=21n nfin=1\n" in text


def test_draw_sigma_falls_with_root_of_fins():
    devices = "".join(f"N{k} y a vss vss nmos_lvt l=21n nfin={1 if k % 2 else 4}\n" for k in range(4000))
    text = mismatch.mismatch_copy(f".subckt big a y vss\n{devices}.ends\n", "big_seed", np.random.default_rng(7), 15e-3)
    values = drawn(text)
    one = np.array([v for name, v in values.items() if int(name[1:]) % 2])
    four = np.array([v for name, v in values.items() if not int(name[1:]) % 2])
    assert one.std() == pytest.approx(15e-3, rel=0.06)
    assert four.std() == pytest.approx(7.5e-3, rel=0.06)


def test_same_seed_same_draw_and_copies_differ():
    first = mismatch.mismatch_copy(CELL, "x", np.random.default_rng(3), 15e-3)
    again = mismatch.mismatch_copy(CELL, "x", np.random.default_rng(3), 15e-3)
    assert first == again
    generator = np.random.default_rng(3)
    one = drawn(mismatch.mismatch_copy(CELL, "x", generator, 15e-3))
    two = drawn(mismatch.mismatch_copy(CELL, "y", generator, 15e-3))
    assert one["Nn"] != two["Nn"]


@pytest.mark.parametrize("cell", [
    CELL.replace("Cw y vss 1f", "Xinner y vss inner"),
    CELL.replace("nfin=1", "nfin=1 delvtrand=0.01"),
    CELL.replace("nfin=4", "l=21n"),
])
def test_copy_refuses_what_would_escape_the_draw(cell):
    with pytest.raises(mismatch.MeasureError):
        mismatch.mismatch_copy(cell, "x", np.random.default_rng(1), 15e-3)


def test_copy_without_the_gate_net_fails():
    with pytest.raises(mismatch.MeasureError):
        mismatch.mismatch_copy(CELL, "x", np.random.default_rng(1), 15e-3, gates=("ck",))
