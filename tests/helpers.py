"""Checks shared by the command-line tests."""


def assert_fails(result, reason):
    """The command failed with one line on stderr that names the reason."""
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert reason in lines[0].lower(), lines[0]
