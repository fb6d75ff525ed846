"""ERAS's own router: networkx shortest paths on the slice template's Metal2/Metal3 track grid."""
from .geometry import Shape
from .router import Grid, Route, RouteError, Router, Terminal, via_shapes

__all__ = ["Grid", "Route", "RouteError", "Router", "Shape", "Terminal", "via_shapes"]
