"""Figures as signoff reads them."""


def emit(figures, notes=()):
    """Print each note, then each figure as 'name = number'."""
    for line in notes:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
