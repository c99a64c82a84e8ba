#include <middle/part.h>

#include <low/base.h>
#include <string>

namespace middle {

int part()
{
    return low::base() + 1;
}

}
