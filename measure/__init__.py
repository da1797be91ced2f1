"""Measurements of the benches: traces, coherent spectra, settling, loop gain, stability and trim."""


class MeasureError(Exception):
    """The input can't give a true figure (a missing or garbled file, a flat trace, a stuck amplifier).

    A post script lets it stop the run, so that no figure is printed in place of a failure.
    """
