import importlib.util
import json

import pytest

from queltra.engine import ROOT

spec = importlib.util.spec_from_file_location("trim_flow", ROOT / "flow/trim_flow.py")
trim_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_flow)


def write(folder, stage, content):
    (folder / f"{stage}.json").write_text(content)


def test_metric_reads_a_number(tmp_path):
    write(tmp_path, "6_report", json.dumps({"finish__timing__setup__ws": -0.25, "other": 3}))
    assert trim_flow.metric(tmp_path, "6_report", "finish__timing__setup__ws") == -0.25


@pytest.mark.parametrize("content", [
    None,
    "{",
    json.dumps({"finish__timing__hold__ws_typo": 0.1}),
    json.dumps({"finish__timing__setup__ws": "N/A"}),
    json.dumps({"finish__timing__setup__ws": None}),
    json.dumps({"finish__timing__setup__ws": True}),
])
def test_missing_or_garbled_metric_raises(tmp_path, content):
    if content is not None:
        write(tmp_path, "6_report", content)
    with pytest.raises(trim_flow.FlowError):
        trim_flow.metric(tmp_path, "6_report", "finish__timing__setup__ws")


def test_flow_without_its_home_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(trim_flow.FlowError, match="FLOW_HOME"):
        trim_flow.run_flow(tmp_path / "work")
