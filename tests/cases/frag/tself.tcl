fragment tself {}
# a case for the source-error tests: a fragment that uses itself
use tself
