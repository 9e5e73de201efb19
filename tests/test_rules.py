import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / 'tests' / 'cases' / 'rules').glob('*.shapes'))


def run(path):
    return subprocess.run([sys.executable, str(ROOT / 'layout' / 'rules.py'), str(path)], capture_output=True, text=True)


def write(case, path):
    """The case's boxes (layer/datatype and corners in um) as a one-cell GDS; returns what the case expects."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell('case')
    expect = None
    for line in case.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith('#'):
            continue
        if words[0] == 'expect':
            expect = words[1:]
        elif words[0] == 'box':
            number, datatype = (int(part) for part in words[1].split('/'))
            x1, y1, x2, y2 = (float(value) for value in words[2:6])
            cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
        else:
            raise ValueError(f'{case.name}: unknown line {line!r}')
    layout.write(str(path))
    return expect


@pytest.mark.parametrize('case', CASES, ids=[case.stem for case in CASES])
def test_case(case, tmp_path):
    expect = write(case, tmp_path / 'case.gds')
    result = run(tmp_path / 'case.gds')
    if expect == ['pass']:
        assert result.returncode == 0, result.stdout + result.stderr
        assert 'rules: 0 violations' in result.stdout
    else:
        assert expect[0] == 'fail'
        assert result.returncode == 1, result.stdout + result.stderr
        rules = [line.split(':')[0] for line in result.stdout.splitlines() if not line.startswith('rules:')]
        assert rules and set(rules) == {expect[1]}, result.stdout


def test_cases_fail_each_rule_family():
    failing = {case.read_text().split()[2] for case in CASES if case.read_text().split()[1] == 'fail'}
    assert {'LU.b', 'M1.e', 'M2.e', 'M3.f', 'M4.e', 'TM2.bR'} <= failing


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / 'absent.gds')
    assert result.returncode == 2
    assert 'no such file' in result.stderr


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / 'garbled.gds'
    path.write_bytes(b'\x00\x06\x00\x02\x02\x58' + b'not a stream' * 20)
    result = run(path)
    assert result.returncode == 2
    assert 'not a readable layout' in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / 'empty.gds'
    path.write_bytes(b'')
    assert run(path).returncode == 2
