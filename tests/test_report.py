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
    assert "| noise | max 5 | | | | ac | no value at every corner |" in lines


def test_view_is_that_of_the_worst_value(tmp_path):
    views = {("gain", "ss_hot"): "extracted"}
    lines = write_case(tmp_path, [("gain", "tt", 45), ("gain", "ss_hot", 41), ("noise", "tt", 4)], views)
    assert "| gain | min 40 dB | 45 | 41 (ss_hot) | extracted | ac | met |" in lines
