from .elements import Element, Routing, RoutingError
from .model import RoutingModel
