"""Where the project's files are, seen from layout/."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def circuit(name):
    return os.path.join(ROOT, "circuit", name + ".sp")
