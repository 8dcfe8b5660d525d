# =============================================================================
# test_pending.py  one open item per row of signoff/pending
# =============================================================================
from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def rows():
    out = []
    for n, line in enumerate(PENDING.read_text().splitlines(), 1):
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            out.append((n, key, reason.strip()))
    return out


def test_no_row_is_a_wildcard():
    assert rows(), "signoff/pending has no rows"
    for n, key, _ in rows():
        assert "*" not in key, f"line {n}: {key} is a wildcard"


def test_every_row_has_a_key_of_its_own_and_a_reason():
    keys = [k for _, k, _ in rows()]
    assert len(keys) == len(set(keys)), "a key stands twice"
    for n, key, reason in rows():
        assert key.count(":") >= 1 and reason, f"line {n}: no key or no reason"
