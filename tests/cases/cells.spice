* no kit cells in the test chain
