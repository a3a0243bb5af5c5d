* A hold bench that places a cell whose file is not there
xcomparator a b c d e vdd 0 sika_comparator
