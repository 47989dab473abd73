kind = "models"

[[spec]]
name = "access_time"
about = "clock edge to valid data"
figure = "read.access_ns"
max = 4.0

[[spec]]
name = "model_agreement"
about = "model access time against the transistors"
figure = "model.access_error_pct"
max = 10
