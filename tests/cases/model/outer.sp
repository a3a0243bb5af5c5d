model test: a bench that includes a part
.include $ROOT/tests/cases/model/part.inc
.end
