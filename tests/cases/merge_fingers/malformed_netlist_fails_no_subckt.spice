* cell, extracted by Magic
* nothing else
