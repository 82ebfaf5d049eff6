"""ARKOS measurement code: reads ngspice results and prints bench figures."""
