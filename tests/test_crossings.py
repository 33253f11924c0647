import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402

WHERE = ["ff temp=85.0 vdd=1.6", "ss temp=85.0 vdd=1.6"]


def value(bench, figure, where):
    """A distinct value for every bench, figure and run."""
    return 100 * (crossings.ENTRIES.index(next(entry for entry in crossings.ENTRIES if entry[2:4] == (bench, figure))) + 1) + WHERE.index(where)


def logs(folder, skip=None, garble=None, where_list=WHERE):
    """Logs of signoff sim as the target writes them, the ff run printed ahead of ss."""
    lines = {}
    for _, config, bench, figure, _ in crossings.ENTRIES:
        for where in where_list:
            lines.setdefault(config, {}).setdefault((bench, where), {})
            if (bench, figure) == skip:
                continue
            text = "none" if (bench, figure) == garble else f"{value(bench, figure, where):.6g}"
            lines[config][(bench, where)][figure] = text
    for config, runs in lines.items():
        text = [f"{bench} {where}: " + ", ".join(f"{name}={number}" for name, number in figures.items())
                for (bench, where), figures in runs.items()]
        text.append("row read_snm, met on the schematic: 1 mV (at least 150) at ss temp=85.0 vdd=1.6")
        (folder / f"{config}.log").write_text("\n".join(text) + "\nexit 0\n")


def parse(table):
    rows = [line.split("|")[1:-1] for line in table.splitlines()]
    return [[cell.strip() for cell in row] for row in rows]


def test_known_answer(tmp_path):
    logs(tmp_path)
    rows = parse(crossings.table(tmp_path))
    assert rows[0][4:] == ["ss, 85 C, 1.6 V", "ff, 85 C, 1.6 V"]
    body = rows[2:]
    assert len(body) == len(crossings.ENTRIES)
    for row, (block, _, bench, figure, _) in zip(body, crossings.ENTRIES):
        assert row[:3] == [block, bench, figure]
        assert float(row[4]) == value(bench, figure, WHERE[1])
        assert float(row[5]) == value(bench, figure, WHERE[0])


def test_bars_come_from_the_rows(tmp_path):
    logs(tmp_path)
    body = {(row[1], row[2]): row[3] for row in parse(crossings.table(tmp_path))[2:]}
    assert body[("snm", "read_snm_mv")] == "at least 150 mV (read_snm)"
    assert body[("sense_amp", "decide_ps")] == "at most 400 ps (decide)"
    assert body[("tm", "step_min_ps")] == "at least 80 ps (tm_step)"
    assert body[("decoder", "decoder_errors")] == "0"
    assert body[("datapath", "write_ps")] == "none"


def test_missing_figure_fails(tmp_path):
    logs(tmp_path, skip=("addressing", "addressing_errors"))
    with pytest.raises(crossings.TableError, match="addressing_errors"):
        crossings.table(tmp_path)


def test_garbled_figure_fails(tmp_path):
    logs(tmp_path, garble=("tm", "step_min_ps"))
    with pytest.raises(crossings.TableError, match="step_min_ps"):
        crossings.table(tmp_path)


def test_missing_log_fails(tmp_path):
    logs(tmp_path)
    (tmp_path / "replica.log").unlink()
    with pytest.raises(crossings.TableError, match="replica.log"):
        crossings.table(tmp_path)


def test_run_at_another_condition_fails(tmp_path):
    logs(tmp_path)
    log = tmp_path / "sense_amp.log"
    log.write_text(log.read_text().replace("ff temp=85.0 vdd=1.6", "ff temp=85.0"))
    with pytest.raises(crossings.TableError, match="sense_amp ran at"):
        crossings.table(tmp_path)


def test_failed_run_line_fails(tmp_path):
    logs(tmp_path)
    log = tmp_path / "sense_amp.log"
    text = "\n".join(line for line in log.read_text().splitlines() if not line.startswith("sense_amp ss"))
    log.write_text(text + "\nsense_amp ss temp=85.0 vdd=1.6: layout of sense_amp: there is no file x.gds\n")
    with pytest.raises(crossings.TableError, match="gave no decide_ps"):
        crossings.table(tmp_path)


def test_table_replaced_in_its_section():
    document = "# Title\n\n| a |\n|---|\n\n## Crossings\n\nText.\n\n| old |\n|---|\n| 1 |\n\nAfter.\n"
    result = crossings.replace_table(document, "| new |\n|---|\n")
    assert result == "# Title\n\n| a |\n|---|\n\n## Crossings\n\nText.\n\n| new |\n|---|\n\nAfter.\n"


def test_document_without_the_section_fails():
    with pytest.raises(crossings.TableError, match="Crossings"):
        crossings.replace_table("# Title\n\n| a |\n", "| new |\n")
