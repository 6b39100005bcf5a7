import subprocess
import sys


def run(script, *arguments, environment=None):
    """Run a measurement script and read back the figures it prints as name = value."""
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)],
                            capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures


def fails(script, argument, words):
    """The script must exit non-zero, print no figure and name the fault."""
    result, figures = run(script, argument)
    assert result.returncode != 0
    assert not figures
    assert words in result.stderr, result.stderr
