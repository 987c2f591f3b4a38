import tomllib

from tests.conftest import CELL_FILES, ROOT


def test_primitives_lists_every_cell():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    listed = config["library"]["cells"]
    points = sorted(path.stem for path in CELL_FILES)
    assert sorted(listed) == points
    assert len(listed) == len(set(listed))


def test_pending_rows_have_reasons():
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            assert key.count(":") >= 1 and reason.strip(), line
