"""Phase-domain and noise model of the KHORIS loop."""

from .parameters import Noise, ParameterError, Parameters
from .plant import Codes, Plant, Sample
from .control import Controller, run
