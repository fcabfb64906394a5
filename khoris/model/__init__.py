"""Phase-domain and noise model of the KHORIS loop."""
