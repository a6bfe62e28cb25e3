from hydrofilter import benches


def test_top_follows_the_title():
    text = "hydrofilter ac response\n.include benches/harness.inc\n.end\n"
    lines = benches.with_top(text, "hydrofilter6", "benches/ac.sp").splitlines()
    assert lines[0] == "hydrofilter ac response"
    assert lines[2] == ".include benches/top/hydrofilter6.inc"
    assert lines[3:] == [".include benches/harness.inc", ".end"]


def test_only_harness_decks_are_written(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "sweeps").mkdir()
    (tmp_path / "benches/ac.sp").write_text("ac\n.include benches/harness.inc\n")
    (tmp_path / "benches/bias_block.sp").write_text("bias\nxdut vdd 0 ien nbias pbias bias\n")
    (tmp_path / "sweeps/hd3_sweep.sp").write_text("sweep\n.include benches/harness.inc\n")
    assert sorted(benches.filter_decks(tmp_path)) == ["ac.sp", "hd3_sweep.sp"]


def test_every_top_has_its_file():
    for top in benches.TOPS:
        assert (benches.ROOT / "benches/top" / f"{top}.inc").exists()
