* Bench test header: the model cells need no device models.
.temp 25
