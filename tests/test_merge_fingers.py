import pytest

from layout import merge_fingers


LINES = """.subckt bank outp outn fine_t0 coarse6 vss
X0 fine_t0 gt0p fine_t0 vss sg13_lv_nmos ad=0.456p pd=2.78u as=72.448p ps=0.80832m w=2.4u l=0.13u pre_layout=0 rfmode=1
X1 fine_t0 gt0p fine_t0 vss sg13_lv_nmos ad=0.456p pd=2.78u as=0 ps=0 w=2.4u l=0.13u pre_layout=0 rfmode=1
X2 fine_t0 gt0n fine_t0 vss sg13_lv_nmos ad=0.456p pd=2.78u as=0 ps=0 w=2.4u l=0.13u pre_layout=0 rfmode=1
X3 cp6 coarse6 cn6 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 cn6 coarse6 cp6 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 cbias cp6 vss rhigh l=1.38u w=4u b=0
Cw0 gt0p vss 1e-14
.ends bank""".splitlines()


def devices(lines):
    return [line.split() for line in lines if " sg13_lv_nmos " in line]


def test_fingers_on_the_same_nets_become_one_device():
    merged = merge_fingers.merge(LINES)
    found = {tuple(words[1:5]): dict(w.split("=") for w in words[6:]) for words in devices(merged)}
    assert len(found) == 3
    gate = found["fine_t0", "gt0p", "fine_t0", "vss"]
    assert gate["ng"] == "2" and gate["w"] == "4.8u" and gate["rfmode"] == "1"
    assert float(gate["as"]) == pytest.approx(72.448e-12) and float(gate["ad"]) == pytest.approx(0.912e-12)
    assert found["fine_t0", "gt0n", "fine_t0", "vss"]["ng"] == "1"


def test_source_and_drain_swapped_fingers_are_joined():
    merged = merge_fingers.merge(LINES)
    switch = [words for words in devices(merged) if words[2] == "coarse6"]
    assert len(switch) == 1
    values = dict(w.split("=") for w in switch[0][6:])
    assert values["ng"] == "2" and values["w"] == "8u" and "rfmode" not in values


def test_other_elements_are_kept_as_written():
    merged = merge_fingers.merge(LINES)
    assert "X5 cbias cp6 vss rhigh l=1.38u w=4u b=0" in merged
    assert "Cw0 gt0p vss 1e-14" in merged
    assert merged[0].startswith(".subckt") and merged[-1] == ".ends bank"


def test_only_magic_netlists_are_read(tmp_path):
    source = tmp_path / "bank.spice"
    source.write_text("* bank, written by hand\n" + "\n".join(LINES))
    with pytest.raises(SystemExit):
        merge_fingers.main(source, tmp_path / "out.spice")
