from concurrent.futures import ThreadPoolExecutor

import pytest

from electrolane import channel, kit

FOLDER = kit.ROOT / "build" / "run" / "expand"
DECKS = sorted((kit.ROOT / "benches").glob("*.sp"))


def listing_of(deck, text=None):
    run = kit.Run(FOLDER / deck.stem, kit.header("tt"), kit.cell_netlist())
    channel.write(run.folder)
    if text is None:
        text = deck.read_text()
    # A deck that signoff runs itself includes nothing, so it gets the header and cells here
    if ".include header.spice" not in text:
        title, _, body = text.partition("\n")
        text = f"{title}\n.include header.spice\n.include cells.spice\n{body}"
    deck = run.folder / f"{deck.stem}_local.sp"
    deck.write_text(text)
    return kit.expand(run, deck)


@pytest.fixture(scope="module")
def listings():
    with ThreadPoolExecutor(max_workers=4) as pool:
        return dict(zip(DECKS, pool.map(listing_of, DECKS)))


def test_every_deck_is_found():
    assert len(DECKS) >= 10


@pytest.mark.parametrize("deck", DECKS, ids=[deck.stem for deck in DECKS])
def test_no_node_holds_a_brace(listings, deck):
    assert kit.brace_nodes(listings[deck]) == []


PLANTED = """planted supply named like a parameter
.include header.spice
.include cells.spice
.subckt pair a y vdd vss
Xinv1 a m vdd vss inverter
Xinv2 m y vdd vss inverter
.ends pair
.subckt inverter a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends inverter
.subckt chain a y supply vss
Xfirst a m supply vss pair
Xsecond m n supply vss pair
Xthird n y
+ {vdd} vss pair
.ends chain
vsupply supply 0 {vdd}
vin a 0 0
Xdut a y supply 0 chain
.tran 1p 10p
.end
"""


def test_planted_brace_node_is_found():
    found = kit.brace_nodes(listing_of(DECKS[0], PLANTED))
    assert found and all("{vdd}" in line for line in found)
    assert len(found) == 2  # the two PMOS of the third pair


def test_clean_listing_passes():
    clean = PLANTED.replace("+ {vdd} vss pair", "+ supply vss pair")
    assert kit.brace_nodes(listing_of(DECKS[0], clean)) == []


def test_garbled_listing_fails():
    with pytest.raises(kit.SimulationError):
        kit.brace_nodes("no listing here\n")


def test_deck_without_end_fails():
    with pytest.raises(kit.SimulationError):
        kit.expansion_deck("title\nR1 a 0 1k\n")


TRANSIENT = [deck for deck in DECKS
             if "\n.tran" in deck.read_text().lower() or "\n    tran " in deck.read_text().lower()
             or "\ntran " in deck.read_text().lower()]


@pytest.mark.parametrize("deck", TRANSIENT, ids=[deck.stem for deck in TRANSIENT])
def test_transient_decks_use_klu(deck):
    text = deck.read_text().lower()
    assert ".option klu" in text or "\noption klu" in text or "option klu\n" in text
    assert ".noise" not in text and "\nnoise " not in text
