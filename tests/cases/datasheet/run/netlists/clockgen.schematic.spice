* clockgen
