# FOGEL phase-domain model
