"""Block instance check tests."""

import subprocess
from pathlib import Path

import pytest

from obmove.block import instances
from obmove.block.flow import lef_files, physical_masters, read_flow
from obmove.block.instances import InstanceError, compare, nets, read_netlist, routed_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
HV_FLOW = ROOT / "block" / "obm_hv.toml"

# Name the masters that the obm_hv flow adds
PHYSICAL = {"obm_hv__tap", "obm_hv__fill_1", "obm_hv__fill_2"}


@pytest.fixture(scope="module")
def source():
    return read_netlist(CASES / "source.v")


def changed_routed(tmp_path, *changes):
    """Read routed.v with texts replaced, given as old and new in turn, after checking that each occurs once."""
    text = (CASES / "routed.v").read_text()
    for old, new in zip(changes[::2], changes[1::2]):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "routed.v"
    path.write_text(text)
    return read_netlist(path)


def linked_database(tmp_path, netlist):
    """Write an unplaced database of a netlist in obm_hv cells with OpenROAD, standing in for a routed one."""
    lefs = lef_files(read_flow(HV_FLOW), ROOT)
    odb = tmp_path / "idcap.odb"
    script = tmp_path / "link.tcl"
    script.write_text("".join(f"read_lef {{{lef}}}\n" for lef in lefs)
                      + f"read_verilog {{{netlist}}}\nlink_design idcap\nwrite_db {{{odb}}}\n")
    result = subprocess.run(["openroad", "-exit", "-no_init", str(script)], capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0 and odb.is_file(), result.stdout[-500:]
    return odb


def test_routed_with_fill_taps_and_supplies_passes(source):
    print("check: source plus fill, taps and VPWR/VGND ports has no difference")
    routed = read_netlist(CASES / "routed.v")
    assert set(routed.ports) == {"CLK", "RST", "Q", "VPWR", "VGND"}
    assert compare(source, routed, PHYSICAL) == []
    print(f"  {len(source.instances)} source instances, {len(routed.instances)} routed")


def test_unconnected_tie_pin_is_no_difference(source):
    print("check: the tie's .HI() in the source and its absence in the block join no pin")
    routed = read_netlist(CASES / "routed.v")

    # Check Yosys gives the source's HI no bit and the block no HI at all
    assert source.instances["tie_spare"][1]["HI"] == []
    assert "HI" not in routed.instances["tie_spare"][1]
    assert not any("tie_spare/HI" in member for net in nets(source, PHYSICAL) for member in net)
    assert compare(source, routed, PHYSICAL) == []


def test_committed_idcap_equals_itself():
    print("check: the committed hv idcap compares equal with itself")
    netlist = read_netlist(ROOT / "block" / "obm_hv" / "idcap.v")
    assert len(netlist.instances) == 35
    assert compare(netlist, netlist, PHYSICAL) == []


def test_removed_instance_fails_naming_it(source, tmp_path):
    print("check: a block without capture_1 fails naming it")
    routed = changed_routed(tmp_path, " obm_hv__tgff_1 capture_1 (.CLK(CLK),\n    .D(bit_value[1]),\n"
                                      "    .Q(Q[1]));\n", "")
    differences = compare(source, routed, PHYSICAL)
    print("  " + "\n  ".join(differences))
    assert "missing: capture_1 (obm_hv__tgff_1) of the netlist is not in the block" in differences


def test_extra_logic_instance_fails_naming_it(source, tmp_path):
    print("check: an extra inverter in the block fails naming it")
    routed = changed_routed(tmp_path, " obm_hv__tie tie_spare",
                            " obm_hv__inv_1 extra_inverter (.A(rst_n));\n obm_hv__tie tie_spare")
    differences = compare(source, routed, PHYSICAL)
    print("  " + "\n  ".join(differences))
    assert "added: extra_inverter (obm_hv__inv_1) is in the block but not in the netlist" in differences


def test_extra_unconnected_logic_instance_fails(source, tmp_path):
    print("check: an extra inverter joined to nothing still fails")
    routed = changed_routed(tmp_path, " obm_hv__tie tie_spare", " obm_hv__inv_1 spare ();\n obm_hv__tie tie_spare")
    assert compare(source, routed, PHYSICAL) == [
        "added: spare (obm_hv__inv_1) is in the block but not in the netlist"]


def test_extra_tap_and_fill_pass(source, tmp_path):
    print("check: further taps and fill, even wired to the supplies, pass")
    routed = changed_routed(tmp_path, " obm_hv__tie tie_spare",
                            " obm_hv__tap TAP_TAPCELL_ROW_2_2 (.VPWR(VPWR), .VGND(VGND));\n"
                            " obm_hv__fill_1 FILLER_2_6 ();\n obm_hv__fill_2 FILLER_2_8 (.VPWR(VPWR));\n"
                            " obm_hv__tie tie_spare")
    assert compare(source, routed, PHYSICAL) == []


def test_extra_instance_of_unlisted_physical_master_fails(source, tmp_path):
    print("check: fill of another library is not among the flow's physical masters")
    routed = changed_routed(tmp_path, " obm_hv__fill_1 FILLER_1_4 ();", " obm_lv__fill_1 FILLER_1_4 ();")
    assert compare(source, routed, PHYSICAL) == [
        "added: FILLER_1_4 (obm_lv__fill_1) is in the block but not in the netlist"]


def test_changed_master_fails(source, tmp_path):
    print("check: rst_drive of another master fails")
    routed = changed_routed(tmp_path, " obm_hv__inv_1 rst_drive", " obm_hv__inv_2 rst_drive")
    differences = compare(source, routed, PHYSICAL)
    print("  " + "\n  ".join(differences))
    assert differences == ["changed: rst_drive is obm_hv__inv_2 in the block and obm_hv__inv_1 in the netlist"]


def test_rewired_capture_fails_as_wiring(source, tmp_path):
    print("check: capture_1 D on bit 0's net fails as wiring")
    routed = changed_routed(tmp_path, "    .D(bit_value[1]),", "    .D(bit_value[0]),")
    differences = compare(source, routed, PHYSICAL)
    print("  " + "\n  ".join(differences))
    assert differences
    assert all(line.startswith("wiring: ") for line in differences)
    assert differences == [
        "wiring: 4 nets differ; each is listed with the pins it joins",
        "wiring: only in the netlist: bit_0/Q[0], capture_0/D[0]",
        "wiring: only in the block: bit_0/Q[0], capture_0/D[0], capture_1/D[0]",
        "wiring: only in the block: bit_1/Q[0]",
        "wiring: only in the netlist: bit_1/Q[0], capture_1/D[0]",
    ]


def test_floating_identity_bit_fails(source, tmp_path):
    print("check: bit_1 with a floating Q fails as wiring")
    routed = changed_routed(tmp_path, " (.Q(bit_value[1]),", " (.Q(),")
    differences = compare(source, routed, PHYSICAL)
    print("  " + "\n  ".join(differences))
    assert "wiring: only in the netlist: bit_1/Q[0], capture_1/D[0]" in differences
    assert "wiring: only in the block: capture_1/D[0]" in differences


def test_identity_bit_on_own_wire_fails(source, tmp_path):
    print("check: bit_1 driving a wire of its own fails as wiring")
    routed = changed_routed(tmp_path, " (.Q(bit_value[1]),", " (.Q(loose),")
    differences = compare(source, routed, PHYSICAL)
    assert "wiring: only in the block: bit_1/Q[0]" in differences


def test_extra_port_fails(source, tmp_path):
    print("check: an extra port in the block fails")
    routed = changed_routed(tmp_path, "    Q);", "    Q,\n    SPARE);",
                            " output [2:0] Q;", " output [2:0] Q;\n output SPARE;")
    differences = compare(source, routed, PHYSICAL)
    print("  " + "\n  ".join(differences))
    assert "port: SPARE is in only one of the netlist and the block" in differences


def test_missing_port_fails(source, tmp_path):
    print("check: a block without port RST fails")
    routed = changed_routed(tmp_path, "    RST,\n", "", " input RST;", " wire RST;")
    assert "port: RST is in only one of the netlist and the block" in compare(source, routed, PHYSICAL)


def test_wider_port_fails(source, tmp_path):
    print("check: a Q of four bits in the block fails as wiring")
    routed = changed_routed(tmp_path, " output [2:0] Q;", " output [3:0] Q;")
    assert compare(source, routed, PHYSICAL) == [
        "wiring: 1 nets differ; each is listed with the pins it joins", "wiring: only in the block: Q[3]"]


def test_garbled_netlist_raises():
    print("check: a garbled netlist raises InstanceError")
    with pytest.raises(InstanceError, match="yosys cannot read") as caught:
        read_netlist(CASES / "garbled.v")
    print(f"  message: {caught.value}")


def test_missing_netlist_raises(tmp_path):
    print("check: a missing netlist raises InstanceError")
    with pytest.raises(InstanceError, match="no netlist"):
        read_netlist(tmp_path / "absent.v")


def test_netlist_without_top_raises():
    print("check: a netlist without module idcap raises InstanceError")
    with pytest.raises(InstanceError, match="no module other"):
        read_netlist(CASES / "source.v", top="other")


def test_routed_netlist_of_missing_database_raises(tmp_path):
    print("check: routed_netlist of a missing database raises InstanceError")
    with pytest.raises(InstanceError, match="no routed database"):
        routed_netlist(tmp_path / "absent.odb", tmp_path / "routed.v")


def test_routed_netlist_round_trip(tmp_path):
    print("check: the netlist OpenROAD writes of a database equals its source")
    source_path = ROOT / "block" / "obm_hv" / "idcap.v"
    odb = linked_database(tmp_path, source_path)
    written = routed_netlist(odb, tmp_path / "written.v")
    differences = compare(read_netlist(source_path), read_netlist(written),
                          physical_masters(read_flow(HV_FLOW)))
    assert differences == []


def test_main_passes_on_database_of_netlist(tmp_path, monkeypatch, capsys):
    print("check: main passes on a database of the committed hv netlist")
    odb = linked_database(tmp_path, ROOT / "block" / "obm_hv" / "idcap.v")
    monkeypatch.chdir(ROOT)
    instances.main([str(HV_FLOW), "--odb", str(odb)])
    output = capsys.readouterr().out
    print(output)
    assert "instances: 35 netlist instances, 35 in the block, 0 more" in output
    assert "instances: passed" in output


def test_main_fails_on_database_with_extra_inverter(tmp_path, monkeypatch, capsys):
    print("check: main fails on a database with an inverter the netlist lacks")
    text = (ROOT / "block" / "obm_hv" / "idcap.v").read_text()
    netlist = tmp_path / "extra.v"
    netlist.write_text(text.replace("endmodule", "    obm_hv__inv_1 extra_inverter (.A(RST));\nendmodule"))
    odb = linked_database(tmp_path, netlist)
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as caught:
        instances.main([str(HV_FLOW), "--odb", str(odb)])
    assert caught.value.code == 1
    captured = capsys.readouterr()
    print(captured.out)
    assert "instances: added: extra_inverter (obm_hv__inv_1)" in captured.out
    assert "instances: FAILED" in captured.err


def test_main_fails_on_missing_database(tmp_path, monkeypatch, capsys):
    print("check: main fails when the database is missing")
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as caught:
        instances.main([str(HV_FLOW), "--odb", str(tmp_path / "absent.odb")])
    assert caught.value.code == 1
    assert "instances: FAILED: no routed database" in capsys.readouterr().err
