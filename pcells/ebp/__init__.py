import klayout.db as db

from .primitives import DECLARATIONS, PLANNERS

LIBRARY_NAME = "EBP"


class EbpLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "ebpcell primitives for SG13G2"
        for name, declaration in DECLARATIONS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY_NAME)


def library():
    found = db.Library.library_by_name(LIBRARY_NAME)
    return found if found is not None else EbpLibrary()


def plan(name, **parameters):
    return PLANNERS[name](**parameters)
