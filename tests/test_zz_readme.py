"""The README's figures are this CI run's: README.md regenerated from the reports in build/ci
(udamp.readme) must equal the committed one.

Named test_zz_ because it reads the reports the other test files write (tests/test_flow.py the
lab 3 suite and sign-off, tests/test_hand.py lab 1's table): pytest runs files in name order, so
under `make test` this one runs after all of them."""
from udamp import readme
from udamp.spec import REPO

RUN = REPO / "build" / "ci"
README = REPO / "README.md"


def test_the_committed_readme_holds_the_figures_of_this_run():
    needed = sorted({ex.report for ex in readme.BLOCKS.values()})
    missing = [name for name in needed if not (RUN / name).is_file()]
    assert not missing, "no report to regenerate the README from: " + "; ".join(
        f"{RUN / name} is written by {readme.WRITERS[name]}" for name in missing)
    text = README.read_text()
    new = readme.render(text, RUN)
    assert new == text, (readme.diff(text, new, "README.md")
                         + "\nthe README's figures are not this run's: `make readme`, then commit README.md")
