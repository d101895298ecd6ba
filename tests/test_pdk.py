import pytest

from proxel import pdk


@pytest.fixture
def fresh_library():
    pdk.library.cache_clear()
    yield
    pdk.library.cache_clear()


def test_unset_pdk_root(monkeypatch, fresh_library):
    monkeypatch.delenv('PDK_ROOT', raising=False)

    with pytest.raises(pdk.PdkError, match='PDK_ROOT'):
        pdk.kit_root()
    with pytest.raises(pdk.PdkError, match='PDK_ROOT'):
        pdk.library()


def test_kit_not_installed(monkeypatch, fresh_library, tmp_path):
    monkeypatch.setenv('PDK_ROOT', str(tmp_path))
    monkeypatch.setenv('PDK', 'nokit')

    with pytest.raises(pdk.PdkError) as raised:
        pdk.kit_root()
    assert 'nokit' in str(raised.value)
    assert str(tmp_path / 'nokit') in str(raised.value)


def test_empty_pdk_root(monkeypatch, fresh_library, tmp_path):
    monkeypatch.setenv('PDK_ROOT', str(tmp_path))
    monkeypatch.delenv('PDK', raising=False)
    missing = str(tmp_path / 'ihp-sg13g2')

    for call in (pdk.kit_root, pdk.library, pdk.model_dir, pdk.spiceinit):
        with pytest.raises(pdk.PdkError) as raised:
            call()
        assert missing in str(raised.value)


def test_kit_without_python_folder(monkeypatch, fresh_library, tmp_path):
    (tmp_path / 'ihp-sg13g2').mkdir()
    monkeypatch.setenv('PDK_ROOT', str(tmp_path))
    monkeypatch.delenv('PDK', raising=False)

    with pytest.raises(pdk.PdkError) as raised:
        pdk.library()
    assert str(tmp_path / 'ihp-sg13g2' / 'libs.tech' / 'klayout' / 'python') in str(raised.value)

    with pytest.raises(pdk.PdkError) as raised:
        pdk.model_dir()
    assert str(tmp_path / 'ihp-sg13g2' / 'libs.tech' / 'ngspice' / 'models') in str(raised.value)


def test_unknown_pcell():
    layout = pdk.new_layout()

    with pytest.raises(pdk.PdkError, match='nosuchdevice'):
        pdk.pcell(layout, 'nosuchdevice', w='1u')


def test_unknown_parameter():
    layout = pdk.new_layout()

    with pytest.raises(pdk.PdkError, match='width'):
        pdk.pcell(layout, 'nmosHV', width='1u', l='0.45u')


def test_nmoshv_cell():
    layout = pdk.new_layout()
    cell = pdk.pcell(layout, 'nmosHV', w='1u', l='0.45u')

    assert cell is not None
    assert not cell.bbox().empty()
    assert cell.bbox().width() > 0 and cell.bbox().height() > 0


def test_new_layout():
    layout = pdk.new_layout()

    assert layout.dbu == pytest.approx(0.001)
    assert layout.technology_name == 'sg13g2'


def test_simulator_files():
    assert pdk.model_dir().is_dir()
    assert pdk.spiceinit().is_file()
