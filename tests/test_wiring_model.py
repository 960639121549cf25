"""The sizer's parasitic model against Magic's extraction of the drawn OTA."""

import pytest

from lubeloop import corners, extraction

MODEL = "design/ota_wiring.toml"
SUMMARY = "design/ota_extracted.toml"


def test_committed_model_holds_on_the_committed_extraction():
    model = corners.read_wiring(MODEL)
    figures = extraction.read_summary(SUMMARY)
    assert extraction.model_mismatches(model, figures) == []


def test_committed_extraction_has_no_stray_device():
    assert extraction.read_summary(SUMMARY)["stray_devices"] == 0


def model_of(fold=60, out=30, vg=10, fold_fold=0, fold_own_out=10, fold_other_out=0):
    values = dict(fold=fold, out=out, vg=vg, fold_fold=fold_fold, fold_own_out=fold_own_out,
                  fold_other_out=fold_other_out)
    return {key: value * 1e-15 for key, value in values.items()}


def figures_of(**changes):
    figures = {"fold_n_ff": 70.0, "fold_p_ff": 70.0, "outn_ff": 40.0, "outp_ff": 40.0,
               "inp_ff": 10.0, "inn_ff": 10.0, "fold_fold_ff": 0.0, "fold_own_out_ff": 10.0,
               "fold_other_out_ff": 0.0, "stray_devices": 0}
    figures.update(changes)
    return figures


def test_model_equal_to_the_extraction_holds():
    assert extraction.model_mismatches(model_of(), figures_of()) == []


@pytest.mark.parametrize("found, misses", [(70 / 1.249, False), (70 / 1.251, True),
                                            (70 / 0.751, False), (70 / 0.749, True)])
def test_folding_node_just_inside_and_past_a_quarter(found, misses):
    result = extraction.model_mismatches(model_of(), figures_of(fold_n_ff=found))
    assert bool(result) == misses
    if misses:
        assert result[0].startswith("fold_n_ff")


@pytest.mark.parametrize("side, other", [("outn_ff", "outp_ff"), ("outp_ff", "outn_ff")])
def test_each_output_is_judged_on_its_own(side, other):
    result = extraction.model_mismatches(model_of(), figures_of(**{side: 60.0, other: 40.0}))
    assert [line.split(":")[0] for line in result] == [side]


def test_small_coupling_is_compared_in_femtofarads():
    assert extraction.model_mismatches(model_of(), figures_of(fold_fold_ff=0.9)) == []
    result = extraction.model_mismatches(model_of(), figures_of(fold_fold_ff=1.1))
    assert result and result[0].startswith("fold_fold_ff")


def test_model_without_the_coupling_to_the_own_output_misses():
    result = extraction.model_mismatches(model_of(fold_own_out=0, fold=70, out=50), figures_of())
    assert any(line.startswith("fold_own_out_ff") for line in result)


def test_an_extraction_with_nothing_on_a_net_fails():
    result = extraction.model_mismatches(model_of(), figures_of(inp_ff=0.0))
    assert any(line.startswith("inp_ff") for line in result)


def test_missing_or_garbled_summary_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError):
        extraction.read_summary(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text('generator = "lubeloop.extraction"\n[figures]\nfold_n_ff = "x"\n')
    with pytest.raises(extraction.ExtractionError):
        extraction.read_summary(bad)
