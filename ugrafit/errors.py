# Error classes


class UgrafitError(Exception):
    pass


class ConfigError(UgrafitError):
    pass


class KitError(UgrafitError):
    pass


class MeasureError(UgrafitError):
    pass


class TableError(UgrafitError):
    pass


class FitError(UgrafitError):
    pass
