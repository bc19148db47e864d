"""Shared parts of the measurement tests."""


def parse_figures(text):
    """{name: value} of the lines 'name = value' that a bench command prints."""
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures
