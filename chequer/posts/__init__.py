"""Bench posts: each reads the records of its deck in $SIGNOFF_DIR and prints its figures."""

import os


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
