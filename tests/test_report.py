# ==============================================================================
# test_report.py  README results table from a sign-off run
# ==============================================================================

from meltot import report


def write_case(folder, values, views=None):
    (folder / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 40\nunit = "dB"\n')
    (folder / "config.toml").write_text(f'include = "{folder / "limits.toml"}"\n'
                                        '[[bench]]\nname = "ac"\ndeck = "ac.sp"\n'
                                        '[[spec]]\nname = "noise"\nfigure = "ac.noise_uv"\nmax = 5\n'
                                        '[[spec]]\nname = "model"\nfigure = "model.error_pct"\nmax = 3\n')
    views = views or {}
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,{views.get((row, where), 'schematic')}"
                                                for row, where, value in values]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return report.table(folder / "config.toml", folder / "values.csv").split("\n")


def test_worst_corner_in_either_order(tmp_path):
    for order in ([("gain", "tt", 45), ("gain", "ss_hot", 38)], [("gain", "ss_hot", 38), ("gain", "tt", 45)]):
        lines = write_case(tmp_path, order + [("noise", "tt", 4), ("noise", "ff_hot", 6)])
        assert "| gain | min 40 dB | 45 | 38 (ss_hot) | schematic | ac | missed |" in lines
        assert "| noise | max 5 | 4 | 6 (ff_hot) | schematic | ac | missed |" in lines


def test_row_without_values_is_not_built(tmp_path):
    lines = write_case(tmp_path, [("gain", "tt", 45), ("noise", "tt", 4)])
    assert "| model | max 3 | | | | model | not built |" in lines
    assert "| gain | min 40 dB | 45 | 45 (tt) | schematic | ac | met |" in lines


def test_row_of_a_bench_that_broke_is_not_called_unbuilt(tmp_path):
    lines = write_case(tmp_path, [("gain", "tt", 45)])
    assert "| noise | max 5 | | | | ac | not in the run's values (a run gave no value) |" in lines


def write_drawn_case(folder, deck_lines):
    (folder / "signoff").mkdir()
    (folder / "benches").mkdir()
    (folder / "benches" / "ac.sp").write_text("* ac bench\n.include blocks.spice\n")
    (folder / "benches" / "blocks.spice").write_text("\n".join(deck_lines) + "\n")
    (folder / "benches" / "dc.sp").write_text("* dc bench\nxbias vdd 0 ibias nb pb meltot_bias\n")
    config = folder / "signoff" / "config.toml"
    config.write_text('[[cell]]\nname = "meltot_input_stage"\nlayout = "build/a.gds"\n'
                      '[[bench]]\nname = "ac"\ndeck = "benches/ac.sp"\n'
                      '[[bench]]\nname = "dc"\ndeck = "benches/dc.sp"\n'
                      '[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 40\n'
                      '[[spec]]\nname = "level"\nfigure = "dc.level_v"\nmax = 1\n')
    (folder / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,45,,schematic\nlevel,tt,0.5,,schematic\n")
    return report.table(config, folder / "values.csv").split("\n")


def test_bench_placing_a_drawn_block_reads_extracted(tmp_path):
    lines = write_drawn_case(tmp_path, ["xinput vdd 0 in vreg boost cg mg vt nbf pbf pbs pb meltot_input_stage"])
    assert "| gain | min 40 | 45 | 45 (tt) | extracted core | ac | met |" in lines
    assert "| level | max 1 | 0.5 | 0.5 (tt) | schematic | dc | met |" in lines


def test_top_cell_holds_the_drawn_blocks(tmp_path):
    lines = write_drawn_case(tmp_path, ["xchan vdd 0 in ibias meltot_channel", "* meltot_input_stage in a comment"])
    assert "| gain | min 40 | 45 | 45 (tt) | extracted core | ac | met |" in lines


def test_schematic_blocks_alone_read_schematic(tmp_path):
    lines = write_drawn_case(tmp_path, ["xdac vdd 0 code vreg meltot_dac"])
    assert "| gain | min 40 | 45 | 45 (tt) | schematic | ac | met |" in lines


def test_command_bench_reads_its_cell_list(tmp_path):
    (tmp_path / "config.toml").write_text('[[cell]]\nname = "meltot_input_stage"\nlayout = "build/a.gds"\n'
                                          '[[bench]]\nname = "model"\ncommand = "run"\ncell = ["meltot_bias", "meltot_input_stage"]\n'
                                          '[[bench]]\nname = "bias"\ncommand = "run"\ncell = "meltot_bias"\n'
                                          '[[spec]]\nname = "agree"\nfigure = "model.error_pct"\nmax = 3\n'
                                          '[[spec]]\nname = "rail"\nfigure = "bias.rail_v"\nmax = 1\n')
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nagree,tt,0.5,%,schematic\nrail,tt,0.7,V,schematic\n")
    lines = report.table(tmp_path / "config.toml", tmp_path / "values.csv").split("\n")
    assert "| agree | max 3 | 0.5 | 0.5 (tt) | extracted core | model | met |" in lines
    assert "| rail | max 1 | 0.7 | 0.7 (tt) | schematic | bias | met |" in lines


def test_row_on_a_drawn_block_alone_reads_extracted(tmp_path):
    (tmp_path / "config.toml").write_text('[[bench]]\nname = "trip"\ndeck = "trip.sp"\n'
                                          '[[spec]]\nname = "hysteresis"\nfigure = "trip.hysteresis_mv"\nmin = 2\nmax = 5\n')
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nhysteresis,tt,2.9,mV,layout\nhysteresis,ss_cold,2.4,mV,layout\n")
    lines = report.table(tmp_path / "config.toml", tmp_path / "values.csv").split("\n")
    assert "| hysteresis | min 2 max 5 | 2.9 | 2.4 (ss_cold) | extracted | trip | met |" in lines
