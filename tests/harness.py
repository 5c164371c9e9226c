"""Runs the test_ functions of a module and prints 'N passed, M failed'."""

import tempfile


def run(names):
    """A test fails by an AssertionError or by returning False. One that takes an argument gets an empty folder."""
    passed = failed = 0
    for name, test in names.items():
        if not name.startswith("test_") or not callable(test):
            continue
        with tempfile.TemporaryDirectory() as folder:
            try:
                ok = test(folder) if test.__code__.co_argcount else test()
            except AssertionError as error:
                ok = False
                print(f"FAIL {name}: {error}")
            else:
                if ok is False:
                    print(f"FAIL {name}")
        if ok is False:
            failed += 1
        else:
            passed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0
