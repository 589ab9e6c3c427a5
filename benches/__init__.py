"""uslock benches: command benches run by signoff, and their helpers."""
