#include <middle/part.h

namespace middle {

int part()
{
    return low::base() + 1;
}

}
