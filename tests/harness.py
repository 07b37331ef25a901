"""Runs the test_ functions of a test module and reports the count."""


def run(namespace):
    passed = failed = 0
    for name, test in sorted(namespace.items()):
        if name.startswith("test_") and callable(test):
            try:
                test()
                passed += 1
            except AssertionError as error:
                failed += 1
                print(f"FAIL {name}: {error}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


def figures(output):
    """The "name = value" lines a script printed."""
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def near(found, name, expected, tolerance):
    assert name in found, name
    assert abs(found[name] - expected) <= tolerance, f"{name} = {found[name]}, expected {expected}"
