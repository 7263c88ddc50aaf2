# Hand figures of two corners for the OTA bench's tests: tt whole, and ff_hot with a garbled vtune.
set tt(vtune) 1.291694806
set ff_hot(vtune) 1.21x
