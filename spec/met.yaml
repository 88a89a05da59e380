# Binding rows recorded as met (row id -> the run that met it). A row listed here fails CI
# when it is missed again. Nothing is met yet: the 256-tap ladder is not built.
met: {}
