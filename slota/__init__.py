"""SLOTA product measurements: read ngspice bench output and print sign-off figures."""
